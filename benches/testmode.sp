alblna test-mode gain estimate

.include ../circuits/alblna.spice
.include testmode_calibration.spice
.csparam calibration_db = {calibration_db}

* The rises are about 1 mV on nodes near 0.4 V, so reltol is ten times
* tighter than the default. 1e-5 takes 2.5 times the CPU time, and make
* testmode-tolerance shows that the estimate does not move with it.
.option reltol=1e-4 vntol=1e-7

Xdut rfin rfout iref atest vdd vss vss1 vss2 tst_rst_n tst_clk tst_data tst_load alblna

* supply through the leads
Vsupply supply 0 {vdd}
* The tester reads atest at the probe card, so the test mode is judged on-wafer.
.include leads.spice
* assembly: where each RF port's ground lands (benches/leads.spice)
.param assembly=wafer common_henry=20p bump_henry=20p
Xleads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd leads
+ assembly={assembly} common_henry={common_henry} bump_henry={bump_henry}
* Each test fixture has its own constant. The common assembly is a bound, not
* a fixture, and takes the wafer's.
.param calibration_db={assembly == bumps ? calibration_board_db : calibration_wafer_db}

* bias and load with the meter
Iref 0 iref 100u
Rref_source iref 0 1meg
Rmeter atest meter_gnd 10meg
Cmeter atest meter_gnd 2p

* drive the RF ports
* The 10 GHz tone of -25 dBm (35.6 mV of emf) is gated in series with port 1,
* so the same ports serve the S-parameters and the transient. It is on for
* 209 ns in all, which sets most of the deck's time.
Vport1 port1 tone dc 0 ac 1 portnum 1 z0 50
Btone tone port1_gnd v = v(gate) * 35.57m * sin(2 * pi * 10g * time)
Vgate gate 0 pwl(0 0 370n 0 371n 1 510n 1 511n 0 680n 0 681n 1)
Vport2 port2 port2_gnd dc 0 ac 1 portnum 2 z0 50

* drive the tester's pins
* The 50 MHz clock rises at 100 ns and every 20 ns to 620 ns. Each word is
* shifted in while the one before it is read, and applied by the load pulse
* around the next edge: 1000_1001 (input detector) at 260 ns, 1000_1010
* (output detector) at 440 ns and 1000_1111 (dbias, which follows vdd) at
* 620 ns. The output detector is read on and then off, so the mux never steps
* from vdd to a detector, whose emitter resistor would take 300 ns to pull the
* meter down.
Vrst rst_drive 0 pwl(0 0 59n 0 60n {vdd})
Rrst rst_drive tst_rst_n 50
Vclk clk_drive 0 pulse(0 {vdd} 99.5n 1n 1n 9n 20n 27)
Rclk clk_drive tst_clk 50
Vdata data_drive 0 pwl(0n 0 90n 0 91n {vdd} 110n {vdd} 111n 0 170n 0 171n {vdd} 190n {vdd} 191n 0
+ 230n 0 231n {vdd} 290n {vdd} 291n 0 350n 0 351n {vdd} 370n {vdd} 371n 0 390n 0 391n {vdd} 410n {vdd}
+ 411n 0 450n 0 451n {vdd} 470n {vdd} 471n 0 530n 0 531n {vdd} 630n {vdd} 631n 0)
Rdata data_drive tst_data 50
Vload load_drive 0 pwl(0n 0 250n 0 251n {vdd} 269n {vdd} 270n 0 430n 0 431n {vdd} 449n {vdd}
+ 450n 0 610n 0 611n {vdd} 629n {vdd} 630n 0)
Rload_pin load_drive tst_load 50

.control
* Keep the truncation tolerance at ngspice's default of 7. The controller's
* XSPICE devices would lower it to 1 for the whole circuit, which takes twice
* the steps while the tone is on and moved the ratio of the rises by 0.014 dB.
set xtrtol=7

echo testmode: S21 at 10 GHz in mission mode
sp lin 1 10e9 10e9
let s21_10g_db = db(s_2_1)
echo s21_10g_db = $&s21_10g_db
echo calibration_db = $&calibration_db

echo testmode: tester sequence to 750 ns
* Read each stage's emitter current in its off-core return, whose names do
* not change when the core is extracted.
save v(atest) v(vdd) i(Vsupply) l.xdut.xanalog.xoffcore.xle.l1#branch l.xdut.xanalog.xoffcore.xstrap_emit2.l1#branch
tran 1n 750n

* average each reading over 200 tone periods
meas tran input_off avg v(atest) from=340n to=360n
meas tran input_on avg v(atest) from=420n to=440n
meas tran output_on avg v(atest) from=490n to=510n
meas tran output_off avg v(atest) from=570n to=590n
meas tran supply_off avg v(atest) from=660n to=680n
meas tran supply_on avg v(atest) from=730n to=750n

* read the emitter currents with the tone off and on
let ic1 = l.xdut.xanalog.xoffcore.xle.l1#branch
let ic2 = l.xdut.xanalog.xoffcore.xstrap_emit2.l1#branch
meas tran ic1_off avg ic1 from=340n to=360n
meas tran ic1_on avg ic1 from=420n to=440n
meas tran ic2_off avg ic2 from=340n to=360n
meas tran ic2_on avg ic2 from=420n to=440n
meas tran vdd_off avg v(vdd) from=340n to=360n
meas tran vdd_on avg v(vdd) from=420n to=440n

* compare the second half of each on reading with its first half
meas tran input_on_first avg v(atest) from=420n to=430n
meas tran input_on_second avg v(atest) from=430n to=440n
meas tran output_on_first avg v(atest) from=490n to=500n
meas tran output_on_second avg v(atest) from=500n to=510n
meas tran supply_on_first avg v(atest) from=730n to=740n
meas tran supply_on_second avg v(atest) from=740n to=750n
let input_drift_uv = (input_on_second - input_on_first) * 1e6
let output_drift_uv = (output_on_second - output_on_first) * 1e6
let supply_drift_uv = (supply_on_second - supply_on_first) * 1e6
echo input_drift_uv = $&input_drift_uv
echo output_drift_uv = $&output_drift_uv
echo supply_drift_uv = $&supply_drift_uv
.endc
.end
