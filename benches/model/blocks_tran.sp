alblna model blocks, large signal at 10 GHz

.param detectors=0
.include level.spice
.include $ROOT/benches/model/blocks.spice
.include $ROOT/benches/leads.spice
Xleads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd leads assembly={common}

* drive the input with the tone
Vsource source 0 dc 0 sin(0 1m 10e9)
Rsource source rfin 50
Rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
save v(source) v(rfin) v(out1) v(in2) v(rfout) i(v.xoffcore.vinterstage)

* step the tone's power
* SWEEP
.endc
.end
