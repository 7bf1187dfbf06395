# ----------------------------------------------------------------------------
# flow_sta.tcl    sequencer's routed timing at the slow and fast corners
# ----------------------------------------------------------------------------

set result  $::env(FLOW_RESULT)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design, corners and parasitics
# ----------------------------------------------------------------------------

read_db $result/6_final.odb

define_corners slow fast
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_100C_1v95.lib

set ::clock_tree_built 1
read_sdc flow/tobra_seq.sdc
read_spef $result/6_final.spef

# The derate is set here again, so the check holds whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Slack and electrical checks
# ----------------------------------------------------------------------------

foreach corner {slow fast} {
    puts [format "slack %s setup %.4f" $corner [worst_slack -max -corner $corner]]
    puts [format "slack %s hold %.4f"  $corner [worst_slack -min -corner $corner]]
    report_checks -path_delay max -scenes $corner -format full_clock_expanded
    report_checks -path_delay min -scenes $corner -format full_clock_expanded
}

report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical max_slew [sta::max_slew_violation_count]"
puts "electrical max_capacitance [sta::max_capacitance_violation_count]"
puts "electrical max_fanout [sta::max_fanout_violation_count]"
