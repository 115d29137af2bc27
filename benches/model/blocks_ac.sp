alblna model blocks, small signal

.param detectors=0
.include level.spice
.include $ROOT/benches/model/blocks.spice
.include $ROOT/benches/leads.spice
Xleads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd leads assembly={common}

* drive the input, inject at out1 and at rfout
Vsource source 0 dc 0 ac 1
Rsource source rfin 50
Rload rfout 0 50
Iout1 0 out1 dc 0 ac 0
Irfout 0 rfout dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(out1) v(in2) v(rfout) i(v.xoffcore.vinterstage)

* drive from the source
ac lin 41 6e9 16e9
wrdata input.txt v(rfin) v(out1) v(in2) v(rfout) i(v.xoffcore.vinterstage)

* inject into the stage 1 tank
alter @Vsource[acmag] = 0
alter @Iout1[acmag] = 1
ac lin 41 6e9 16e9
wrdata out1.txt v(out1) i(v.xoffcore.vinterstage)

* inject into the output
alter @Iout1[acmag] = 0
alter @Irfout[acmag] = 1
ac lin 41 6e9 16e9
wrdata output.txt v(rfout) v(in2) i(v.xoffcore.vinterstage)
.endc
.end
