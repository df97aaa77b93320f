# test_ctrl at 10 MHz, twice the tester's bit rate
current_design test_ctrl

set period 100.0
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty -setup 0.25 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# pads
# The tester moves sdi a quarter period ahead of the rising edge. The minimum of 0 leaves some
# room for a tester's skew, and the flow repairs hold at the pads against it.
set pads [get_ports {sdi rst_n}]
set_input_delay -clock sclk -max [expr {0.75 * $period}] $pads
set_input_delay -clock sclk -min 0.0 $pads
set_output_delay -clock sclk -max [expr {0.2 * $period}] [get_ports test_en]
set_output_delay -clock sclk -min 0.0 [get_ports test_en]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The stop flops (stopped, and test_en's register) are clocked by sdi, which is not a clock
# here, so they stay untimed. sdi moves only while sclk is steady, so their data has settled
# at every sdi edge, as the RTL explains.

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
