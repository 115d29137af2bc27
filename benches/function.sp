alblna transient gain at 10 GHz

.include ../circuits/alblna.spice

Xdut rfin rfout iref atest vdd vss vss1 vss2 tst_rst_n tst_clk tst_data tst_load alblna

.include mission_drive.spice
.include leads.spice
* assembly: where each RF port's ground lands (benches/leads.spice)
.param assembly=common common_henry=20p bump_henry=20p
Xleads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd leads
+ assembly={assembly} common_henry={common_henry} bump_henry={bump_henry}

* apply a -30 dBm tone from 450 ns
* 20 mV of emf gives -30 dBm available from the 50 ohm source. The bias
* takes up to 400 ns to settle at slow_cold.
Vtone src port1_gnd sin(0 20m 10g 450n)
Rsource src port1 50
Rload port2 port2_gnd 50

.control
set wr_singlescale
set wr_vecnames
save v(src) v(port1_gnd) v(port2) v(port2_gnd)
echo running the transient to 482 ns
tran 1n 482n 479n
echo window_start = 480e-9
let emf = v(src) - v(port1_gnd)
let load = v(port2) - v(port2_gnd)
wrdata tone.txt emf load
.endc
.end
