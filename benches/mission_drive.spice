* Tester in mission mode

* ramp the supply, which the deck's leads feed to the DUT
Vsupply supply 0 pwl(0 0 5n 0 25n {vdd})

* bias and load with the meter
Iref 0 iref pwl(0 0 5n 0 25n 100u)
Rref_source iref 0 1meg
Rmeter atest meter_gnd 10meg
Cmeter atest meter_gnd 2p

* drive the tester's pins, releasing reset at 60 ns
Vrst rst_drive 0 pwl(0 0 59n 0 60n {vdd})
Rrst rst_drive tst_rst_n 50
Vclk clk_drive 0 0
Rclk clk_drive tst_clk 50
Vdata data_drive 0 0
Rdata data_drive tst_data 50
Vload load_drive 0 0
Rload_pin load_drive tst_load 50
