# Control logic at the 8 kHz modulator clock
current_design tobel_therm_ctrl

set clk_period 125000.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# The latch pulse comes back from the phase generator 100 to 250 ns after each rising edge of
# clk. Its waveform starts at the earliest pulse and a late source latency adds the rest. The
# offset must stay in the waveform, because a pulse drawn at 0 ns with all of the window as
# latency makes the removal of rst_sync_n at the rising edge look like a 250 ns hold miss.
create_clock -name latch -period $clk_period -waveform {100.0 110.0} [get_ports latch]
set_clock_latency -source -early 0.0 [get_clocks latch]
set_clock_latency -source -late 150.0 [get_clocks latch]

set_clock_uncertainty 0.1 [get_clocks {clk latch}]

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
