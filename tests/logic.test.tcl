# Tests of the logic runs' reading: the logic bench and the reset test
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $scripts logic.tcl]

# What the logic bench prints, with the given {checks failures} for each case in order
proc bench_output {counts {summary 1}} {
    set lines [list "logic_bench: window 2 to 36 steps, back by up to 8 steps"]
    set checks 0
    set failures 0
    foreach name $logic::cases {check_count failure_count} $counts {
        lappend lines "case $name: 3 runs, $check_count checks, 7 flagged, $failure_count failures"
        incr checks $check_count
        incr failures $failure_count
    }
    if {$summary} {
        lappend lines "logic_bench: [expr {[llength $counts] / 2}] cases, $checks checks, $failures failures"
    }
    return [join $lines \n]\n
}

set good {100 0 200 0 300 0 400 0 500 0 600 0 700 0 800 0}

check bench_reads_counts {
    set result [logic::read_bench [bench_output {100 0 200 2 300 0 400 0 500 0 600 0 700 5 800 0}]]
    near [dict get $result checks] 3600 0 checks
    near [dict get $result failures] 7 0 failures
    near [dict get $result flagged] 56 0 flagged
    near [dict get $result cases reset checks] 700 0 "reset checks"
}

check bench_refuses_empty_output {
    refuses {logic::read_bench ""} {*no window line*}
}

check bench_refuses_missing_result_line {
    refuses {logic::read_bench [bench_output $good 0]} {*no result line*}
}

check bench_refuses_missing_case {
    set text [bench_output $good]
    regsub -line {^case jitter:.*$\n} $text "" text
    refuses {logic::read_bench $text} {*jitter did not run*}
}

check bench_refuses_case_without_checks {
    refuses {logic::read_bench [bench_output {100 0 200 0 300 0 400 0 0 0 600 0 700 0 800 0}]} {*counts ran no check*}
}

check bench_refuses_garbled_case_line {
    set text [string map {"case span: 3 runs, 400 checks" "case span: 3 runs, 4x0 checks"} [bench_output $good]]
    refuses {logic::read_bench $text} {*checks '4x0' is not a count*}
}

check bench_refuses_unreadable_case_line {
    set text [string map {"case sine: 3 runs," "case sine: runs"} [bench_output $good]]
    refuses {logic::read_bench $text} {*unreadable case line*}
}

check bench_refuses_case_twice {
    set text [bench_output $good]
    append text "case dc: 3 runs, 100 checks, 7 flagged, 0 failures\n"
    refuses {logic::read_bench $text} {*dc appears twice*}
}

check bench_refuses_result_that_does_not_add_up {
    set text [string map {"3600 checks, 0 failures" "3600 checks, 1 failures"} [bench_output $good]]
    refuses {logic::read_bench $text} {*does not add up*}
}

check bench_refuses_garbled_result_line {
    set text [string map {"3600 checks, 0 failures" "3600 checks, -1 failures"} [bench_output $good]]
    refuses {logic::read_bench $text} {*is not a count*}
}

check reset_reads_counts {
    set result [logic::read_reset "logic_reset: 179 checks, 3 unknown outputs, 75 valid samples, 78 changes of d\n"]
    near [dict get $result checks] 179 0 checks
    near [dict get $result unknown] 3 0 unknown
}

check reset_refuses_missing_result_line {
    refuses {logic::read_reset "UNKNOWN at reset at 43100: d xxxxxxxx\n"} {*no result line*}
}

check reset_refuses_garbled_result_line {
    refuses {logic::read_reset "logic_reset: 179 checks, ? unknown outputs, 75 valid samples, 78 changes of d\n"} \
        {*unknown '?' is not a count*}
}

check reset_refuses_logic_that_did_not_run {
    refuses {logic::read_reset "logic_reset: 179 checks, 0 unknown outputs, 0 valid samples, 0 changes of d\n"} \
        {*did not run*}
}

check reset_refuses_no_checks {
    refuses {logic::read_reset "logic_reset: 0 checks, 0 unknown outputs, 75 valid samples, 78 changes of d\n"} \
        {*ran no check*}
}

# Icarus runs: a bench that stops with $fatal, one that never ends, a missing image
proc image {name body} {
    global scratch
    set source [file join $scratch $name.sv]
    write $source "module $name;\n$body\nendmodule\n"
    return [logic::compile [file join $scratch $name.vvp] [list $source]]
}

check simulate_refuses_fatal {
    set image [image fatal {initial begin $display("logic_bench: window 2 to 36 steps"); $fatal(1, "stop"); end}]
    refuses {logic::simulate $image [file join $scratch fatal.log] 20} {*vvp ended with status*}
}

check simulate_refuses_time_out {
    set image [image endless {initial forever #1;}]
    refuses {logic::simulate $image [file join $scratch endless.log] 1} {*ran past 1 s*}
}

check simulate_refuses_missing_image {
    refuses {logic::simulate [file join $scratch none.vvp] [file join $scratch none.log] 20} {*vvp ended with status*}
}

check compile_refuses_broken_source {
    set source [file join $scratch broken.sv]
    write $source "module broken;\n  initial begin\nendmodule\n"
    refuses {logic::compile [file join $scratch broken.vvp] [list $source]} {*could not compile*}
}

# The runners: without their tools or a run folder they print no figure and fail
proc runner {script environment args} {
    global scripts
    set code [catch {exec env {*}$environment tclsh [file join $scripts $script] {*}$args 2>@1} output]
    return [list $code $output]
}

set bare [file join $scratch bin]
file mkdir $bare
file link -symbolic [file join $bare tclsh] [lindex [auto_execok tclsh] 0]

foreach script {logic_bench.tcl logic_reset.tcl} tool {iverilog iverilog} {
    check [file rootname $script]_fails_without_tools {
        lassign [runner $script [list PATH=$bare] [file join $scratch run]] code output
        if {!$code || [regexp -line {^\w+ = } $output] || ![string match "*$tool is not installed*" $output]} {
            error "exit $code: $output"
        }
    }
    check [file rootname $script]_fails_without_folder {
        lassign [runner $script {-u SIGNOFF_DIR}] code output
        if {!$code || [regexp -line {^\w+ = } $output] || ![string match "*no run folder*" $output]} {
            error "exit $code: $output"
        }
    }
}

finish logic
