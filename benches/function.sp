alblna transient gain at 10 GHz

.include ../circuits/alblna.spice

Xdut rfin rfout iref atest vdd vss tst_rst_n tst_clk tst_data tst_load alblna

.include mission_drive.spice

* apply a -30 dBm tone from 450 ns
* 20 mV of emf gives -30 dBm available from the 50 ohm source. The bias
* takes up to 400 ns to settle at slow_cold.
Vtone src 0 sin(0 20m 10g 450n)
Rsource src rfin 50
Rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)
echo running the transient to 482 ns
tran 1n 482n 479n
echo window_start = 480e-9
wrdata tone.txt v(src) v(rfout)
.endc
.end
