# LOAD
# One corner per session, as sign-off judges them.
read_db $::env(SLACK_RESULTS)/6_final.odb
read_liberty $::env(SLACK_LIBERTY)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_RESULTS)/6_final.spef

# REPORT
report_checks -path_delay min_max -format full_clock_expanded -digits 3 > $::env(SLACK_REPORT)

# WORST SLACK
# A design without a timed path reports infinite slack, which must not pass.
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach {name value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts stderr "slack.tcl: no $name slack ($value)"
        exit 1
    }
    puts "${name}_slack_ns = [format %.4f $value]"
}
