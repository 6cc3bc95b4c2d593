# Kreslo sequencer constraints

set period 20.0
create_clock -name clk -period $period [get_ports clk]
# Setup only: hold launches and captures on the same edge, so jitter cancels, and after CTS the
# skew is propagated. The flow's 0.1 ns hold margin still applies and is met without delay cells,
# each of which would leak in power-down.
set_clock_uncertainty -setup 0.25 [get_clocks clk]

# Budget the ports at a fifth of the period
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_input_transition 0.2 $inputs
set_load 0.02 [all_outputs]
