current_design tag_logic

# CLOCK
set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# reset and the reply's inputs come from the tag's own logic on the same clock
set logic_inputs [get_ports {rst_n reply_start reply_data[*] reply_bits[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $logic_inputs
set_input_delay -clock clk -min 1.0 $logic_inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rx comes from the comparator with no clock and lands on the synchroniser's first flop, so it
# keeps a bound on its wire but no hold check.
set_input_delay -clock clk 0.0 [get_ports rx]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rx]
set_false_path -hold -from [get_ports rx]
