# ----------------------------------------------------------------------
# constraint.sdc   fes_ctrl clock, ports and derates
# ----------------------------------------------------------------------
current_design fes_ctrl

set clk_period     10000.0
set input_slew     1.0
set output_load    0.02
set async_bound    5.0
set output_budget  20.0

# ---- clock ----
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---- derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- pin drive and loads ----
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]
set_max_fanout 8 [current_design]

# ---- asynchronous inputs ----
# PD clears every register at any time and TSTB enters through the two-flop
# synchroniser, so neither has a clock relation to CLK. Both keep a bound on
# their wiring to the registers, and no hold or removal check.
set async_inputs [get_ports {pd tstb}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---- outputs ----
# RST, SHRT, CHEN, BUSY and RRLEN are registered and must settle within
# output_budget of the CLK edge at the kit buffers in front of the switches.
set_output_delay [expr {$clk_period - $output_budget}] -max -clock clk [all_outputs]
set_output_delay 0.0 -min -clock clk [all_outputs]
