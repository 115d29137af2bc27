alblna model reference, whole circuit S21 at 10 GHz

.include level.spice
.include $ROOT/benches/leads.spice
Xleads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd leads assembly={common}

Xdut rfin rfout iref atest det_en chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 vdd vss vss1 vss2 alblna_analog

* supply, bias and meter
Vsupply supply 0 {vdd}
Iref 0 iref 100u
Rref_source iref 0 1meg
Rmeter atest meter_gnd 10meg
Cmeter atest meter_gnd 2p

* hold mission mode
Vdet det_en vss 0
Vchan0 chan0 vss {vdd}
Vchan1 chan1 vss 0
Vchan2 chan2 vss 0
Vchan3 chan3 vss 0
Vchan4 chan4 vss 0
Vchan5 chan5 vss 0
Vchan6 chan6 vss 0
Vchan7 chan7 vss 0

* drive the RF ports
Vport1 port1 port1_gnd dc 0 ac 1 portnum 1 z0 50
Vport2 port2 port2_gnd dc 0 ac 1 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 3 9.9e9 10.1e9
wrdata whole_sp.txt s_2_1
.endc
.end
