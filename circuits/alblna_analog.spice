* alblna analog level

.include offcore_values.spice
.include core.spice
.include test_mux.spice

* Place the pads, the off-core inductors and the core's straps.
.subckt offcore rfin rfout in1 emit1 out1 in2 out2 emit2 rfout_core iref atest vdd vss vdd1 vss1 vdd2 vss2

* load the pads
Xpad_rfin rfin vss pad c={pad_rf}
Xpad_rfout rfout vss pad c={pad_rf}
Xpad_iref iref vss pad c={pad_other}
Xpad_atest atest vss pad c={pad_other}

* place the inductors
Xlb rfin lb_core vss inductor_q12 henry={lb_henry}
Xle le_top vss1 vss inductor_q12 henry={le_henry}
Xld1 vdd1 out1 vss inductor_q12 henry={ld1_henry}
* The model's block runs sense the interstage current in Vinterstage.
Vinterstage out1 lm_in 0
Xlm lm_in in2 vss inductor_q12 henry={lm_henry}
Xld2 vdd2 out2 vss inductor_q12 henry={ld2_henry}

* add the RF line straps
Xstrap_rfin lb_core in1 strap length={strap_rfin_length} width={strap_rfin_width} thick={strap_tm2_thick} sheet={strap_tm2_sheet}
Xstrap_rfout rfout_core rfout strap length={strap_rfout_length} width={strap_rfout_width} thick={strap_tm2_thick} sheet={strap_tm2_sheet}

* add the emitter returns
* Stage 1's strip is fed at its middle, so each half collects half the current
* (share 1/3 of a half bar, two halves in parallel). Stage 2's strip is fed at
* its left end, beside vss2, where the return to vss2 is joined.
Xstrap_emit1 emit1 emit1_strip strap length={strap_emit1_length} width={strap_emit1_width} thick={strap_tm2_thick} sheet={strap_tm2_sheet}
Xstrip_emit1 emit1_strip le_top strap length={strap_emit1_strip_length/2} width={strap_emit1_strip_width} thick={strap_tm2_thick} sheet={strap_tm2_sheet} share={1/6}
Xstrap_emit2 emit2 emit2_strip strap length={strap_emit2_length} width={strap_emit2_width} thick={strap_tm2_thick} sheet={strap_tm2_sheet}
Xstrip_emit2 emit2_strip vss2 strap length={strap_emit2_strip_length} width={strap_emit2_strip_width} thick={strap_tm2_thick} sheet={strap_tm2_sheet} share={1/3}

* join the local supplies and grounds to vdd and vss
Xstrap_vdd1 vdd1 vdd strap length={strap_vdd1_length} width={strap_vdd1_width} thick={strap_m4_thick} sheet={strap_m4_sheet}
Xstrap_vdd2 vdd2 vdd strap length={strap_vdd2_length} width={strap_vdd2_width} thick={strap_m4_thick} sheet={strap_m4_sheet}
Xstrap_vss1 vss1 vss strap length={strap_vss1_length} width={strap_vss1_width} thick={strap_tm1_thick} sheet={strap_tm1_sheet}
Xstrap_vss2 vss2 vss strap length={strap_vss2_length} width={strap_vss2_width} thick={strap_tm1_thick} sheet={strap_tm1_sheet}

.ends offcore

* vss1 and vss2 are also pins: rfin's and rfout's ground pads (each RF port is
* ground-signal-ground) land on stage 1's and stage 2's local grounds, which
* join vss on the die through the straps above.
.subckt alblna_analog rfin rfout iref atest det_en chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 vdd vss vss1 vss2

Xoffcore rfin rfout in1 emit1 out1 in2 out2 emit2 rfout_core iref atest vdd vss vdd1 vss1 vdd2 vss2 offcore
Xcore rfin in1 emit1 out1 in2 out2 emit2 rfout_core iref det_en det_in det_out dbias s1 s2 b1 vdd vss vdd1 vss1 vdd2 vss2 core
Xmux chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 det_in det_out s1 s2 b1 dbias atest vdd vss test_mux

.ends alblna_analog
