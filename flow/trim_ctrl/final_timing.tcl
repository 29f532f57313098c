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
report_checks -path_group asynchronous -path_delay max -format full_clock_expanded -digits 3
report_checks -path_group asynchronous -path_delay min -format full_clock_expanded -digits 3

# Worst slack of each kind of check. sta::worst_slack_cmd mixes recovery into setup and
# removal into hold, so every timed endpoint is sorted by the role of its check.
set worst [dict create]
set endpoints [dict create setup 0 hold 0 recovery 0 removal 0]
foreach min_max {max min} {
    set ends [find_timing_paths -path_delay $min_max -group_path_count 100000 -endpoint_path_count 1]
    foreach path_end $ends {
        set role [$path_end check_role]
        if {$role eq "recovery" || $role eq "removal"} {
            set kind $role
        } elseif {$min_max eq "max"} {
            set kind setup
        } else {
            set kind hold
        }
        set slack [sta::time_sta_ui [$path_end slack]]
        dict incr endpoints $kind
        if {![dict exists $worst $kind] || $slack < [dict get $worst $kind]} {
            dict set worst $kind $slack
        }
    }
}

# check the sort against the timer's own worst slack of each delay
foreach {min_max kinds} {max {setup recovery} min {hold removal}} {
    set sorted {}
    foreach kind $kinds {
        if {[dict exists $worst $kind]} {
            lappend sorted [dict get $worst $kind]
        }
    }
    set timer [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
    if {[llength $sorted] == 0 || abs([tcl::mathfunc::min {*}$sorted] - $timer) > 1e-4} {
        puts "ERROR: worst $min_max slack $timer does not match the sorted endpoints ($sorted)"
        exit 1
    }
}

# A kind with no timed endpoint prints no slack, which the flow script refuses.
foreach kind {setup hold recovery removal} {
    puts "corner $::env(TIMING_CORNER) ${kind}_endpoints [dict get $endpoints $kind]"
    if {[dict exists $worst $kind]} {
        puts "corner $::env(TIMING_CORNER) ${kind}_slack [format %.4f [dict get $worst $kind]]"
    }
}
