alblna core S-parameters

.include ../circuits/alblna_analog.spice

* place the core with its off-core parts
Xoffcore rfin rfout in1 emit1 out1 in2 out2 emit2 rfout_core iref atest vdd vss vdd1 vss1 vdd2 vss2 offcore
Xcore rfin in1 emit1 out1 in2 out2 emit2 rfout_core iref det_en det_in det_out dbias s1 s2 b1 vdd vss vdd1 vss1 vdd2 vss2 core

* supply and bias, detectors off
Vsupply supply 0 {vdd}
.include leads.spice
Xleads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd leads assembly={common}
Iref 0 iref 100u
Rref_source iref 0 1meg
Vdet det_en vss 0
Rmeter atest 0 10meg

* drive the RF ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 791 0.5e9 40e9
let Rbase = 50
wrs2p alblna.s2p
.endc
.end
