* Model block fixture

* place the core and the test mux
Xcore rfin in1 emit1 out1 in2 out2 emit2 rfout_core iref det_en det_in det_out dbias s1 s2 b1 vdd vss core
Xmux chan0 vss vss vss vss vss vss vss det_in det_out s1 s2 b1 dbias atest vdd vss test_mux

* place the off-core parts from their values
* The interstage current is sensed between out1 and Lm, so the stage 1 load
* splits into its own tank and the branch into stage 2.
Xpad_rfin rfin vss pad c={pad_rf}
Xpad_rfout rfout vss pad c={pad_rf}
Xpad_iref iref vss pad c={pad_other}
Xpad_atest atest vss pad c={pad_other}
Xlb rfin lb_core vss inductor_q12 henry={lb_henry}
Xle le_top vss vss inductor_q12 henry={le_henry}
Xld1 vdd out1 vss inductor_q12 henry={ld1_henry}
Vinterstage out1 lm_in 0
Xlm lm_in in2 vss inductor_q12 henry={lm_henry}
Xld2 vdd out2 vss inductor_q12 henry={ld2_henry}
Xstrap_rfin lb_core in1 strap length={strap_rfin_length} width={strap_rfin_width} thick={strap_thick} sheet={strap_sheet}
Xstrap_emit1 emit1 le_top strap length={strap_emit1_length} width={strap_emit1_width} thick={strap_thick} sheet={strap_sheet}
Xstrap_emit2 emit2 vss strap length={strap_emit2_length} width={strap_emit2_width} thick={strap_thick} sheet={strap_sheet}
Xstrap_rfout rfout_core rfout strap length={strap_rfout_length} width={strap_rfout_width} thick={strap_thick} sheet={strap_sheet}

* supply, bias and meter
* The leads from supply to vdd and from vss to ground come with the deck.
Vsupply supply 0 {vdd}
Iref 0 iref 100u
Rref_source iref 0 1meg
Rmeter atest 0 10meg
Cmeter atest 0 2p

* hold the test controls
Vdet det_en vss {detectors*vdd}
Vchan0 chan0 vss {vdd}
