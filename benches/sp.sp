alblna S-parameters

.include ../circuits/alblna_analog.spice
.param testmode=0

Xdut rfin rfout iref atest det_en chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 vdd vss vss1 vss2 alblna_analog

* supply and bias
Vsupply supply 0 {vdd}
.include leads.spice
* assembly: where each RF port's ground lands (benches/leads.spice)
.param assembly=common common_henry=20p bump_henry=20p
Xleads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd leads
+ assembly={assembly} common_henry={common_henry} bump_henry={bump_henry}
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
Rmeter atest meter_gnd 10meg
Cmeter atest meter_gnd 2p

* drive the RF ports, placed by the assembly
Vport1 port1 port1_gnd dc 0 ac 1 portnum 1 z0 50
Vport2 port2 port2_gnd dc 0 ac 1 portnum 2 z0 50

.control
sp lin 791 0.5e9 40e9
let Rbase = 50
wrs2p alblna.s2p

* read the input detector's tap, rfin against vss, over the incident wave
* (half of port 1's emf of 1 V), with port 2 a plain 50 ohm load
alter @Vport2[acmag] = 0
ac lin 1 10e9 10e9
let tap = abs(v(rfin) - v(vss)) / 0.5
let tap_db = db(tap)
echo tap_db = $&tap_db
alter @Vport2[acmag] = 1
.endc
.end
