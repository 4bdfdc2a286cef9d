# ----------------------------------------------------------------------
# final_sta.tcl   routed fes_ctrl timed at the slow and fast corners
# ----------------------------------------------------------------------
set results $::env(RESULTS_DIR)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(FESCHOP_SDC)

# ---- worst slack of each corner ----
set report [open $::env(FESCHOP_SLACK_REPORT) w]
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    set setup [sta::worst_slack_scene $scene max]
    set hold  [sta::worst_slack_scene $scene min]
    puts $report [format "setup_slack_%s = %.4f" $corner [expr {$setup * 1e9}]]
    puts $report [format "hold_slack_%s = %.4f" $corner [expr {$hold * 1e9}]]
}
close $report

# ---- paths and constraint checks for the log ----
check_setup -verbose
foreach corner {slow fast} {
    report_checks -scenes $corner -path_delay max -format full_clock_expanded
    report_checks -scenes $corner -path_delay min -format full_clock_expanded
}
