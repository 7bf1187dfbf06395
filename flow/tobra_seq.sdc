# ----------------------------------------------------------------------------
# tobra_seq.sdc    constraints of the wake-up sequencer
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# Each output's kit buf_2 drives the top's wire and the analog gates, up to
# about 30 fF on pre
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# en is asynchronous to clk. It reaches the clock gate, the asynchronous clear
# of every register and the output gating. The synchroniser absorbs its
# timing, so its paths keep only a bound on their delay and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# light is asynchronous to clk as well. The range latch takes it only while en
# is synchronised, and nothing reads the latch for six cycles after, so it gets
# the same bound as en and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports light]
set_false_path -hold -from [get_ports light]

set_output_delay 2.0 -clock clk [all_outputs]
