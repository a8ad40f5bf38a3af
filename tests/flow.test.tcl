# Flow report tests
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $here .. flow reports.tcl]

# Text of a case file
proc case {name} {
    global cases
    return [flow_reports::read [file join $cases $name]]
}

# A route log's last lines with the given counts after each iteration, then the antenna check
proc route_log {counts {complete 1} {antennas 0}} {
    set text "\[INFO DRT-0194\] Start detail routing.\n"
    set iteration 0
    foreach count $counts {
        append text "\[INFO DRT-0195\] Start ${iteration}th optimization iteration.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
        incr iteration
    }
    if {$complete} {
        append text "\[INFO DRT-0198\] Complete detail routing.\n"
    }
    if {$antennas ne ""} {
        append text "\[INFO ANT-0002\] Found $antennas net violations.\n"
        append text "\[INFO ANT-0001\] Found [expr {2 * $antennas}] pin violations.\n"
    }
    return $text
}

check timing_report_known_values {
    set slacks [flow_reports::slacks [case flow_timing_slow.rpt]]
    if {[dict get $slacks corner] ne "slow"} { error "corner [dict get $slacks corner]" }
    near [dict get $slacks setup] 3.2107 1e-9 "setup"
    near [dict get $slacks hold] 0.1832 1e-9 "hold"
    if {[flow_reports::cells [case flow_timing_slow.rpt]] != 812} { error "cell count" }
}

check negative_slack_keeps_its_sign {
    set slacks [flow_reports::slacks "corner slow\nworst slack max -0.2500\nworst slack min -0.0100\n"]
    near [dict get $slacks setup] -0.25 1e-9 "setup"
    near [dict get $slacks hold] -0.01 1e-9 "hold"
}

# slow has the worse setup, fast the worse hold
check worst_slacks_slow_then_fast {
    set worst [flow_reports::worst_slacks [list [case flow_timing_slow.rpt] [case flow_timing_fast.rpt]]]
    near [dict get $worst setup] 3.2107 1e-9 "setup"
    near [dict get $worst hold] 0.0975 1e-9 "hold"
}

check worst_slacks_fast_then_slow {
    set worst [flow_reports::worst_slacks [list [case flow_timing_fast.rpt] [case flow_timing_slow.rpt]]]
    near [dict get $worst setup] 3.2107 1e-9 "setup"
    near [dict get $worst hold] 0.0975 1e-9 "hold"
}

check route_violations_last_iteration {
    if {[set count [flow_reports::route_violations [route_log {41 7 0}]]] != 0} {
        error "got $count, want 0"
    }
    if {[set count [flow_reports::route_violations [route_log {0 3}]]] != 3} {
        error "got $count, want 3"
    }
}

check route_violations_add_antennas {
    if {[set count [flow_reports::route_violations [route_log {9 2} 1 5]]] != 7} {
        error "got $count, want 7"
    }
}

check route_log_without_antenna_check_fails {
    refuses {flow_reports::route_violations [route_log {0} 1 ""]} {*no antenna count}
}

check missing_report_fails {
    refuses {flow_reports::read [file join $scratch no_such.rpt]} {missing report:*}
}

check empty_report_fails {
    write [file join $scratch empty.rpt] "\n"
    refuses {flow_reports::read [file join $scratch empty.rpt]} {empty report:*}
}

check garbled_slack_fails {
    refuses {flow_reports::slacks [case flow_timing_garbled.rpt]} {setup slack at slow:*not a number}
}

check nan_slack_fails {
    refuses {flow_reports::slacks "corner fast\nworst slack max nan\nworst slack min 0.1\n"} {*not a number}
}

check missing_hold_line_fails {
    refuses {flow_reports::slacks "corner fast\nworst slack max 1.0\n"} {hold slack at fast: no line matches}
}

check missing_corner_line_fails {
    refuses {flow_reports::slacks "worst slack max 1.0\nworst slack min 0.1\n"} {*no corner line}
}

check repeated_slack_line_fails {
    refuses {flow_reports::slacks "corner slow\nworst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n"} \
        {*more than one line matches}
}

check no_corners_fails {
    refuses {flow_reports::worst_slacks {}} {*none given}
}

check unfinished_route_fails {
    refuses {flow_reports::route_violations [route_log {12 4} 0]} {*did not complete}
}

check garbled_route_count_fails {
    refuses {flow_reports::route_violations [route_log {12 many}]} {*not a count}
}

check route_log_without_count_fails {
    refuses {flow_reports::route_violations "\[INFO DRT-0198\] Complete detail routing.\n\[INFO ANT-0002\] Found 0 net violations.\n"} \
        {*no violation count}
}

# The script must stop with an error when the flow itself fails
check run_fails_when_the_flow_fails {
    set root [file normalize [file join $here ..]]
    set folder [file join build flow_test_[pid]]
    set saved [array get ::env FLOW_HOME]
    set ::env(FLOW_HOME) [file join $scratch no_flow]
    set code [catch {exec tclsh [file join $root flow run.tcl] $folder 2>@1} output]
    unset ::env(FLOW_HOME)
    array set ::env $saved
    file delete -force [file join $root $folder]
    if {!$code} { error "passed: $output" }
    if {![string match "*the flow failed*" $output]} { error "failed for another reason: $output" }
    if {[string match "*setup_slack_ns*" $output]} { error "printed a figure: $output" }
}

check run_refuses_a_folder_outside_the_project {
    set root [file normalize [file join $here ..]]
    set code [catch {exec tclsh [file join $root flow run.tcl] [file join $scratch outside] 2>@1} output]
    if {!$code} { error "passed: $output" }
    if {![string match "*must lie inside the project*" $output]} { error "failed for another reason: $output" }
}

finish flow
