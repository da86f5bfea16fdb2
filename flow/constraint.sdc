# ------------------------------------------------------------------------
# constraint.sdc   timing of biavel_ctrl on the 32.768 kHz clock
# ------------------------------------------------------------------------
current_design biavel_ctrl

set period_ns 30517.578
set input_ns  [expr {0.2 * $period_ns}]
set output_ns [expr {0.2 * $period_ns}]

# clock
create_clock -name clk -period $period_ns [get_ports clk]

# ports
set inputs  [delete_from_list [all_inputs] [get_ports clk]]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# The SoC's registers can change the inputs just after the edge, so the
# least input delay is zero and input paths get hold repair.
set_input_delay  -clock clk -max $input_ns  $inputs
set_input_delay  -clock clk -min 0          $inputs
set_output_delay -clock clk -max $output_ns $outputs
set_output_delay -clock clk -min 0          $outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
