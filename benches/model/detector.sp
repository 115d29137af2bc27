alblna model blocks, detectors at the test tone

.param detectors=1
.include level.spice
.include $ROOT/benches/model/blocks.spice
.include $ROOT/benches/leads.spice
Xleads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd leads assembly={common}

* start the -25 dBm tone after the detectors have settled
* The source's amplitude is sqrt(8 x 50 ohm x 3.16 uW).
Vsource source 0 dc 0 sin(0 35.57m 10e9 3n)
Rsource source rfin 50
Rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(rfout) v(det_in) v(det_out)
tran 2p 18n 0 2p
wrdata detector.txt v(rfin) v(rfout) v(det_in) v(det_out)
.endc
.end
