* alblna top level

.include alblna_analog.spice

.subckt alblna rfin rfout iref atest vdd vss vss1 vss2 tst_rst_n tst_clk tst_data tst_load

* analog level
Xanalog rfin rfout iref atest det_en_b chan0_b chan1_b chan2_b chan3_b chan4_b chan5_b chan6_b chan7_b vdd vss vss1 vss2 alblna_analog

* test pin pads
Xpad_rst tst_rst_n vss pad c=150f
Xpad_clk tst_clk vss pad c=150f
Xpad_data tst_data vss pad c=150f
Xpad_load tst_load vss pad c=150f

* reset pull-down
* About 100 kohm holds an open pin well below vdd/2 yet takes only 13 uA
* from a tester driving 1.32 V.
Xpulldown tst_rst_n vss vss rppd w=0.5u l=196u

* pin thresholds
* in_low equals in_high so that no input passes through the unknown state.
* Icarus takes 0 to x and x to 1 as two rising edges and would clock twice.
Apins [tst_rst_n tst_clk tst_data tst_load] [rst_d clk_d data_d load_d] pin_sense
.model pin_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* controller RTL
* Ports map in the module's order, inputs to the first vector and outputs to
* the second. XSPICE delays and edges default to 1 ns, so they are set here
* near a kit flip-flop's clock-to-output time and its edge at light load.
* The RTL runs as a Verilator library, because Icarus can run only once in an
* ngspice process and a deck that takes S-parameters before its transient
* would start it twice.
Actrl [rst_d clk_d data_d load_d] [det_en_d chan0_d chan1_d chan2_d chan3_d chan4_d chan5_d chan6_d chan7_d] test_ctrl_rtl
.model test_ctrl_rtl d_cosim simulation="$ROOT/build/rtl/test_ctrl.so" delay=200p

* flip-flop output levels
Adrive [det_en_d chan0_d chan1_d chan2_d chan3_d chan4_d chan5_d chan6_d chan7_d]
+ [det_en_q chan0_q chan1_q chan2_q chan3_q chan4_q chan5_q chan6_q chan7_q] rtl_drive
.model rtl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* output buffers
* det_en fans out to the detector's bias and footswitches, so it gets the
* stronger cell. Each channel drives one transmission gate and its inverter.
Xbuf_det det_en_b det_en_q vdd vss sg13g2_buf_2
Xbuf0 chan0_b chan0_q vdd vss sg13g2_buf_1
Xbuf1 chan1_b chan1_q vdd vss sg13g2_buf_1
Xbuf2 chan2_b chan2_q vdd vss sg13g2_buf_1
Xbuf3 chan3_b chan3_q vdd vss sg13g2_buf_1
Xbuf4 chan4_b chan4_q vdd vss sg13g2_buf_1
Xbuf5 chan5_b chan5_q vdd vss sg13g2_buf_1
Xbuf6 chan6_b chan6_q vdd vss sg13g2_buf_1
Xbuf7 chan7_b chan7_q vdd vss sg13g2_buf_1

.ends alblna
