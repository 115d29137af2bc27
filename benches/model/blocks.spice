* Model block fixture

* place the core, its off-core parts and the test mux as the analog level does
* The nets between the blocks stay at the top, so the decks can drive and
* probe out1, in2 and rfout.
Xcore rfin in1 emit1 out1 in2 out2 emit2 rfout_core iref det_en det_in det_out dbias s1 s2 b1 vdd vss vdd1 vss1 vdd2 vss2 core
Xoffcore rfin rfout in1 emit1 out1 in2 out2 emit2 rfout_core iref atest vdd vss vdd1 vss1 vdd2 vss2 offcore
Xmux chan0 vss vss vss vss vss vss vss det_in det_out s1 s2 b1 dbias atest vdd vss test_mux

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
