alblna S-parameters

.include ../circuits/alblna_analog.spice
.param testmode=0

Xdut rfin rfout iref atest det_en chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 vdd vss alblna_analog

* supply and bias
Vsupply supply 0 {vdd}
.include leads.spice
Iref 0 iref 100u
Rref_source iref 0 1meg

* tie the test controls to the rails
* Test mode enables the detectors and reads the input detector.
Vdet det_en vss {testmode*vdd}
Vchan0 chan0 vss {(1-testmode)*vdd}
Vchan1 chan1 vss {testmode*vdd}
Vchan2 chan2 vss 0
Vchan3 chan3 vss 0
Vchan4 chan4 vss 0
Vchan5 chan5 vss 0
Vchan6 chan6 vss 0
Vchan7 chan7 vss 0

* load with the tester's meter
Rmeter atest 0 10meg
Cmeter atest 0 2p

* drive the RF ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 791 0.5e9 40e9
let Rbase = 50
wrs2p alblna.s2p
.endc
.end
