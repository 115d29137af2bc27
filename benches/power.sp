alblna supply power in mission mode

.include ../circuits/alblna.spice

Xdut rfin rfout iref atest vdd vss tst_rst_n tst_clk tst_data tst_load alblna

.include mission_drive.spice

* RF ports
Rsource rfin 0 50
Rload rfout 0 50

.control
save v(supply) i(Vsupply) @q.xdut.xanalog.xcore.xdetector.xq_in.qnpn13g2[ic] @q.xdut.xanalog.xcore.xdetector.xq_out.qnpn13g2[ic]
echo running the transient to 500 ns
tran 1n 500n
let pin_power = -v(supply) * i(Vsupply)
let detector_current = @q.xdut.xanalog.xcore.xdetector.xq_in.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xdetector.xq_out.qnpn13g2[ic]
meas tran power_w avg pin_power from=450n to=500n
meas tran supply_a avg i(Vsupply) from=450n to=500n
meas tran detector_a avg detector_current from=450n to=500n
let power_mw = power_w * 1e3
let supply_ma = -supply_a * 1e3
let detector_ua = detector_a * 1e6
echo power_mw = $&power_mw
echo supply_ma = $&supply_ma
echo detector_ua = $&detector_ua
.endc
.end
