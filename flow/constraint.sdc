# Test controller constraints

current_design test_ctrl

# Clock
create_clock -name tst_clk -period 20.0 [get_ports tst_clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the tester pins through a kit buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Time the serial inputs
# The tester moves tst_data and tst_load 10 ns before each rising edge.
set_input_delay 10.0 -clock tst_clk [get_ports {tst_data tst_load}]

# Time the reset release
# tst_rst_n clears the registers without the clock. Giving its release the
# data's 10 ns grid holds it to recovery and removal at the flip-flops.
set_input_delay 10.0 -clock tst_clk [get_ports tst_rst_n]

# Load the outputs
# Each output drives one kit buffer cell in front of the analog mux and
# detector switches. Its level must settle within half a period.
set_load 0.01 [all_outputs]
set_output_delay -max 10.0 -clock tst_clk [all_outputs]
set_output_delay -min 0.0 -clock tst_clk [all_outputs]
