current_design chop_ctrl

# 2.1 MHz, the fastest clock offered
create_clock -name clk -period 476 [get_ports clk]
set_clock_uncertainty -setup 1 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# ena, chop_en and div pass two flip-flops each, and rst_n is released through two, so each
# input only needs to reach its first flip-flop well within a cycle; 20 ns also bounds the skew
# between the two div bits
set asynchronous [get_ports {rst_n ena chop_en div[*]}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay -ignore_clock_latency 20 -from $asynchronous
set_false_path -hold -from $asynchronous

# chop_phase is read by the adc on clk, the phases by the level shifters
set_output_delay 95 -clock clk [all_outputs]
