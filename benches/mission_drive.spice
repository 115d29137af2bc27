* Tester in mission mode

* ramp the supply through the leads
Vsupply supply 0 pwl(0 0 5n 0 25n {vdd})
.include leads.spice

* bias and load with the meter
Iref 0 iref pwl(0 0 5n 0 25n 100u)
Rref_source iref 0 1meg
Rmeter atest 0 10meg
Cmeter atest 0 2p

* drive the tester's pins, releasing reset at 60 ns
Vrst rst_drive 0 pwl(0 0 59n 0 60n {vdd})
Rrst rst_drive tst_rst_n 50
Vclk clk_drive 0 0
Rclk clk_drive tst_clk 50
Vdata data_drive 0 0
Rdata data_drive tst_data 50
Vload load_drive 0 0
Rload_pin load_drive tst_load 50
