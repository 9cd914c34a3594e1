# ----------------------------------------------------------------------
# slack.tcl  Worst slack of the routed block at one corner
# ----------------------------------------------------------------------
read_liberty $::env(CELER_LIB)
read_db $::env(CELER_ODB)
read_spef $::env(CELER_SPEF)

set ::clock_tree_built 1
read_sdc $::env(CELER_SDC)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- paths
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

# ---------------------------------------------------------------- figures
foreach {name side} {setup max hold min} {
    puts [format "slack %s %.4f" $name [sta::time_sta_ui [sta::worst_slack_cmd $side]]]
}
