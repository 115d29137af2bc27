alblna test-mode gain estimate

.include ../circuits/alblna.spice
.include testmode_calibration.spice
.csparam calibration_db = {calibration_db}

* The rises are about 1 mV on nodes near 0.4 V, so reltol is ten times
* tighter than the default. 1e-5 takes 2.5 times the CPU time, and make
* testmode-tolerance shows that the estimate does not move with it.
.option reltol=1e-4 vntol=1e-7

Xdut rfin rfout iref atest vdd vss tst_rst_n tst_clk tst_data tst_load alblna

* supply through the leads
Vsupply supply 0 {vdd}
.include leads.spice

* bias and load with the meter
Iref 0 iref 100u
Rref_source iref 0 1meg
Rmeter atest 0 10meg
Cmeter atest 0 2p

* drive the RF ports
* The 10 GHz tone of -25 dBm (35.6 mV of emf) is gated in series with port 1,
* so the same ports serve the S-parameters and the transient.
Vport1 rfin tone dc 0 ac 1 portnum 1 z0 50
Btone tone 0 v = v(gate) * 35.57m * sin(2 * pi * 10g * time)
Vgate gate 0 pwl(0 0 360n 0 361n 1 540n 1 541n 0 780n 0 781n 1)
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* drive the tester's pins
* The clock runs in bursts, so each word waits in the shift register for its
* load edge: 1000_1001 (input detector) loads at 260 ns, 1000_1010 (output
* detector) at 460 ns and 1000_1111 (dbias, which follows vdd) at 720 ns. The
* output detector is read on and then off, so the mux never steps from vdd to a
* detector, whose emitter resistor would take 300 ns to pull the meter down.
Vrst rst_drive 0 pwl(0 0 59n 0 60n {vdd})
Rrst rst_drive tst_rst_n 50
Vclk clk_drive 0 pwl(0n 0 99.5n 0 100.5n {vdd} 109.5n {vdd} 110.5n 0 119.5n 0 120.5n {vdd} 129.5n {vdd}
+ 130.5n 0 139.5n 0 140.5n {vdd} 149.5n {vdd} 150.5n 0 159.5n 0 160.5n {vdd} 169.5n {vdd}
+ 170.5n 0 179.5n 0 180.5n {vdd} 189.5n {vdd} 190.5n 0 199.5n 0 200.5n {vdd} 209.5n {vdd}
+ 210.5n 0 219.5n 0 220.5n {vdd} 229.5n {vdd} 230.5n 0 239.5n 0 240.5n {vdd} 249.5n {vdd}
+ 250.5n 0 259.5n 0 260.5n {vdd} 269.5n {vdd} 270.5n 0 279.5n 0 280.5n {vdd} 289.5n {vdd}
+ 290.5n 0 299.5n 0 300.5n {vdd} 309.5n {vdd} 310.5n 0 319.5n 0 320.5n {vdd} 329.5n {vdd}
+ 330.5n 0 339.5n 0 340.5n {vdd} 349.5n {vdd} 350.5n 0 359.5n 0 360.5n {vdd} 369.5n {vdd}
+ 370.5n 0 379.5n 0 380.5n {vdd} 389.5n {vdd} 390.5n 0 399.5n 0 400.5n {vdd} 409.5n {vdd}
+ 410.5n 0 419.5n 0 420.5n {vdd} 429.5n {vdd} 430.5n 0 459.5n 0 460.5n {vdd} 469.5n {vdd}
+ 470.5n 0 559.5n 0 560.5n {vdd} 569.5n {vdd} 570.5n 0 579.5n 0 580.5n {vdd} 589.5n {vdd}
+ 590.5n 0 599.5n 0 600.5n {vdd} 609.5n {vdd} 610.5n 0 619.5n 0 620.5n {vdd} 629.5n {vdd}
+ 630.5n 0 639.5n 0 640.5n {vdd} 649.5n {vdd} 650.5n 0 659.5n 0 660.5n {vdd} 669.5n {vdd}
+ 670.5n 0 679.5n 0 680.5n {vdd} 689.5n {vdd} 690.5n 0 699.5n 0 700.5n {vdd} 709.5n {vdd}
+ 710.5n 0 719.5n 0 720.5n {vdd} 729.5n {vdd} 730.5n 0)
Rclk clk_drive tst_clk 50
Vdata data_drive 0 pwl(0n 0 90n 0 91n {vdd} 110n {vdd} 111n 0 170n 0 171n {vdd} 190n {vdd}
+ 191n 0 230n 0 231n {vdd} 290n {vdd} 291n 0 350n 0 351n {vdd} 370n {vdd}
+ 371n 0 390n 0 391n {vdd} 410n {vdd} 411n 0 550n 0 551n {vdd} 570n {vdd}
+ 571n 0 630n 0 631n {vdd})
Rdata data_drive tst_data 50
Vload load_drive 0 pwl(0n 0 250n 0 251n {vdd} 269n {vdd} 270n 0 450n 0 451n {vdd} 469n {vdd}
+ 470n 0 710n 0 711n {vdd} 729n {vdd} 730n 0)
Rload_pin load_drive tst_load 50

.control
echo testmode: S21 at 10 GHz in mission mode
sp lin 1 10e9 10e9
let s21_10g_db = db(s_2_1)
echo s21_10g_db = $&s21_10g_db
echo calibration_db = $&calibration_db

echo testmode: tester sequence to 860 ns
* Read each stage's emitter current in its off-core return, whose names do
* not change when the core is extracted.
save v(atest) v(vdd) i(Vsupply) l.xdut.xanalog.xoffcore.xle.l1#branch l.xdut.xanalog.xoffcore.xstrap_emit2.l1#branch
tran 1n 860n

* average each reading over 200 tone periods
meas tran input_off avg v(atest) from=340n to=360n
meas tran input_on avg v(atest) from=420n to=440n
meas tran output_on avg v(atest) from=520n to=540n
meas tran output_off avg v(atest) from=600n to=620n
meas tran supply_off avg v(atest) from=760n to=780n
meas tran supply_on avg v(atest) from=840n to=860n

* read the emitter currents with the tone off and on
let ic1 = l.xdut.xanalog.xoffcore.xle.l1#branch
let ic2 = l.xdut.xanalog.xoffcore.xstrap_emit2.l1#branch
meas tran ic1_off avg ic1 from=340n to=360n
meas tran ic1_on avg ic1 from=420n to=440n
meas tran ic2_off avg ic2 from=340n to=360n
meas tran ic2_on avg ic2 from=420n to=440n
meas tran vdd_off avg v(vdd) from=340n to=360n
meas tran vdd_on avg v(vdd) from=420n to=440n

* compare each on reading with the 20 ns before it
meas tran input_on_early avg v(atest) from=400n to=420n
meas tran output_on_early avg v(atest) from=500n to=520n
let input_drift_uv = (input_on - input_on_early) * 1e6
let output_drift_uv = (output_on - output_on_early) * 1e6
echo input_drift_uv = $&input_drift_uv
echo output_drift_uv = $&output_drift_uv
.endc
.end
