# =============================================================================
#  felpre_ctrl.sdc      10 MHz rate-loop clock, 5% derate
# =============================================================================
current_design felpre_ctrl

set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
# range and rst_n are asynchronous and each enters a two-stage synchroniser,
# so their paths into the synchronisers are not timed.
set_input_delay  [expr 0.2 * $clock_period] -clock clk [get_ports {range rst_n}]
set_false_path   -from [get_ports {range rst_n}]
set_output_delay [expr 0.2 * $clock_period] -clock clk [all_outputs]
set_load         0.01 [all_outputs]
