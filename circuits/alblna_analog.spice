* alblna analog level

.include offcore_values.spice
.include core.spice
.include test_mux.spice

* Place the pads, the off-core inductors and the core's straps.
.subckt offcore rfin rfout in1 emit1 out1 in2 out2 emit2 rfout_core iref atest vdd vss

* load the pads
Xpad_rfin rfin vss pad c={pad_rf}
Xpad_rfout rfout vss pad c={pad_rf}
Xpad_iref iref vss pad c={pad_other}
Xpad_atest atest vss pad c={pad_other}

* place the inductors
Xlb rfin lb_core vss inductor_q12 henry={lb_henry}
Xle le_top vss vss inductor_q12 henry={le_henry}
Xld1 vdd out1 vss inductor_q12 henry={ld1_henry}
* The model's block runs sense the interstage current in Vinterstage.
Vinterstage out1 lm_in 0
Xlm lm_in in2 vss inductor_q12 henry={lm_henry}
Xld2 vdd out2 vss inductor_q12 henry={ld2_henry}

* add the core straps
Xstrap_rfin lb_core in1 strap length={strap_rfin_length} width={strap_rfin_width} thick={strap_thick} sheet={strap_sheet}
Xstrap_emit1 emit1 le_top strap length={strap_emit1_length} width={strap_emit1_width} thick={strap_thick} sheet={strap_sheet}
Xstrap_emit2 emit2 vss strap length={strap_emit2_length} width={strap_emit2_width} thick={strap_thick} sheet={strap_sheet}
Xstrap_rfout rfout_core rfout strap length={strap_rfout_length} width={strap_rfout_width} thick={strap_thick} sheet={strap_sheet}

.ends offcore

.subckt alblna_analog rfin rfout iref atest det_en chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 vdd vss

Xoffcore rfin rfout in1 emit1 out1 in2 out2 emit2 rfout_core iref atest vdd vss offcore
Xcore rfin in1 emit1 out1 in2 out2 emit2 rfout_core iref det_en det_in det_out dbias s1 s2 b1 vdd vss core
Xmux chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 det_in det_out s1 s2 b1 dbias atest vdd vss test_mux

.ends alblna_analog
