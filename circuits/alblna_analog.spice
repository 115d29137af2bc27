* alblna analog level

.include core.spice
.include test_mux.spice

* Place the pads, the off-core inductors and the core's straps.
* The strap sizes are the main bars that layout/core.py reports for the drawn
* core, whose extraction holds their capacitance but not their inductance.
.subckt offcore rfin rfout in1 emit1 out1 in2 out2 emit2 rfout_core iref atest vdd vss

* load the pads
Xpad_rfin rfin vss pad c=60f
Xpad_rfout rfout vss pad c=60f
Xpad_iref iref vss pad c=150f
Xpad_atest atest vss pad c=150f

* place the inductors
Xlb rfin lb_core vss inductor_q12 henry=0.56n $ with Le, resonates the input near 10 GHz
Xle le_top vss vss inductor_q12 henry=0.111n $ sets the input's real part with its strap and the ground lead
Xld1 vdd out1 vss inductor_q12 henry=2.82n $ stage 1 load, low in the band
Xlm out1 in2 vss inductor_q12 henry=0.643n $ absorbs the interstage capacitance
Xld2 vdd out2 vss inductor_q12 henry=0.527n $ stage 2 load, high in the band

* add the core straps
Xstrap_rfin lb_core in1 strap length=6.4u width=8u thick=3u sheet=0.011
Xstrap_emit1 emit1 le_top strap length=6u width=6u thick=3u sheet=0.011
Xstrap_emit2 emit2 vss strap length=6u width=6u thick=3u sheet=0.011
Xstrap_rfout rfout_core rfout strap length=8.2u width=10u thick=3u sheet=0.011

.ends offcore

.subckt alblna_analog rfin rfout iref atest det_en chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 vdd vss

Xoffcore rfin rfout in1 emit1 out1 in2 out2 emit2 rfout_core iref atest vdd vss offcore
Xcore rfin in1 emit1 out1 in2 out2 emit2 rfout_core iref det_en det_in det_out dbias s1 s2 b1 vdd vss core
Xmux chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 det_in det_out s1 s2 b1 dbias atest vdd vss test_mux

.ends alblna_analog
