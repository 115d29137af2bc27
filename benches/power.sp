alblna supply power in mission mode

.include ../circuits/alblna.spice

Xdut rfin rfout iref atest vdd vss vss1 vss2 tst_rst_n tst_clk tst_data tst_load alblna

.include mission_drive.spice
.include leads.spice
* assembly: where each RF port's ground lands (benches/leads.spice)
.param assembly=common common_henry=20p bump_henry=20p
Xleads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd leads
+ assembly={assembly} common_henry={common_henry} bump_henry={bump_henry}

* terminate the RF ports
Rsource port1 port1_gnd 50
Rload port2 port2_gnd 50

.control
save v(supply) i(Vsupply) v(xdut.xanalog.dbias) l.xdut.xanalog.xoffcore.xle.l1#branch l.xdut.xanalog.xoffcore.xstrap_emit2.l1#branch
echo running the transient to 500 ns
tran 1n 500n
let pin_power = -v(supply) * i(Vsupply)
meas tran power_w avg pin_power from=450n to=500n
meas tran supply_a avg i(Vsupply) from=450n to=500n
meas tran dbias_v avg v(xdut.xanalog.dbias) from=450n to=500n
meas tran stage1_a avg l.xdut.xanalog.xoffcore.xle.l1#branch from=450n to=500n
meas tran stage2_a avg l.xdut.xanalog.xoffcore.xstrap_emit2.l1#branch from=450n to=500n
let power_mw = power_w * 1e3
let supply_ma = -supply_a * 1e3
let dbias_mv = dbias_v * 1e3
let stage1_ma = stage1_a * 1e3
let stage2_ma = stage2_a * 1e3
echo power_mw = $&power_mw
echo supply_ma = $&supply_ma
echo dbias_mv = $&dbias_mv
echo stage1_ma = $&stage1_ma
echo stage2_ma = $&stage2_ma
.endc
.end
