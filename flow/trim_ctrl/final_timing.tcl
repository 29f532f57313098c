# Routed trim_ctrl timing at one corner

foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SDC TIMING_SPEF TIMING_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "ERROR: $name is not set"
        exit 1
    }
}

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

report_parasitic_annotation

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts "corner $::env(TIMING_CORNER) setup_slack [format %.4f [sta::time_sta_ui $setup]]"
puts "corner $::env(TIMING_CORNER) hold_slack [format %.4f [sta::time_sta_ui $hold]]"
