# Control logic at the 8 kHz modulator clock
current_design tobel_therm_ctrl

set clk_period 125000.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports
set data_inputs [get_ports {rst_n bs}]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -max [expr {$clk_period * $io_share}] -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs
set_output_delay -max [expr {$clk_period * $io_share}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# The release of rst_n is asynchronous and the two-stage synchroniser resolves it, so its
# removal checks there are dropped while the recovery bound stays.
set_false_path -hold -from [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
