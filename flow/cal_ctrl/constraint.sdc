current_design cal_ctrl

set period 20.0
set half [expr {$period / 2.0}]

# clock and uncertainty
create_clock -name clk_cal -period $period [get_ports clk_cal]
set_clock_uncertainty -setup 0.2 [get_clocks clk_cal]
set_clock_uncertainty -hold 0.05 [get_clocks clk_cal]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# cmp is timed from the falling edge, where the latch is strobed. the comparator
# gets the first half of the low phase and the logic the second
set_input_delay -clock clk_cal -clock_fall -max [expr {$half / 2.0}] [get_ports cmp]
set_input_delay -clock clk_cal -clock_fall -min 0.0 [get_ports cmp]

# rst_n is a false path, because it only resets the two synchroniser flops,
# whose release is retimed on clk_cal
set_false_path -from [get_ports rst_n]

# outputs are judged at the falling-edge strobe. the logic gets 4 ns after the
# rising edge and the array the other 6 ns to settle a trial (trim_step bench)
set_output_delay -clock clk_cal -clock_fall -max [expr {$half - 4.0}] [all_outputs]
set_output_delay -clock clk_cal -clock_fall -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
