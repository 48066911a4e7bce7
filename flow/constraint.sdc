# The sequencer's timing constraints: one clock, CLK at 50 MHz. Read by the flow after
# synthesis and again once the clock tree is built (post_cts.tcl, with
# ::clock_tree_built set), so that port budgets count from the tree's mean arrival.

# at_mean_arrival: '-clock clk' before the tree, '-clock clk -reference_pin PIN' after
source /opt/signoff/sdc.tcl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    # once built, the tree's own delays are timed, not an ideal edge
    set_propagated_clock [get_clocks clk]
}
# setup: the clock source's jitter, and margin between the flow's extraction and
# sign-off's; hold: skew left between the tree's estimate and its routed layout
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# every input, CLK too, comes from a pin through 50 ohm with 100 ps edges
set_input_transition 0.1 [all_inputs]
# each output drives a kit buffer (sky130_fd_sc_hd__buf_2, 1.7 fF) in the analog top,
# with up to ~100 um of wire to it: 10 fF, the top's own wire-load estimate
set_load 0.010 [all_outputs]

# 5% on every cell and net, early and late: on-chip variation that the corners lack
# (OpenSTA takes one of -early and -late in each command)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# verdict (the pair's verdict_i, verdict_q): a comparator decides on CLK's rising edge
# and is sampled here on the falling edge, 10 ns later. Its worst CLK to out is 8.29 ns
# (the comparator's block bench at the crossings): 8.5 ns leaves 1.5 ns for the way in
# and the setup. It cannot change before the edge that clocks it: min 0. The pair's
# lo_ok, sampled with them, is a level that moves only with LO2 or `ten`; it gets the
# verdicts' budget.
set sampled [get_ports {verdict*}]
if {[llength [get_ports -quiet lo_ok]]} { lappend sampled [get_ports lo_ok] }
set_input_delay {*}$outside -max 8.5 $sampled
set_input_delay {*}$outside -min 0.0 $sampled

# rst_n, test_en: asynchronous pins. They only assert the clear of the two-flop
# synchroniser, whose release is synchronous, so no edge relation holds: a fifth of
# the period bounds the way to the flops' clear (recovery), and min 0 says that they
# may change at any time.
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {rst_n test_en}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n test_en}]
# No removal check from these pins: released near CLK's edge, the first flop may go
# metastable, but the second samples its cleared 0 at that edge and the first has a
# cycle to settle, so the release comes one cycle later at most. A hold repair there
# would put delay cells in the clear that TEST_EN's fall must make at once.
set_false_path -hold -from [get_ports {rst_n test_en}]

# a0 a1 tone ten: switch gates and enables of the analog blocks, which settle over a
# step of 12 cycles whose first decisions are not read; pass done sig: pins read
# after DONE. None is sampled on a CLK edge: a fifth of the period as the budget out
# (settled 16 ns after the edge), and min 0, any change after the edge.
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
