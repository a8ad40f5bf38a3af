# Logic runs in Icarus
# Shared by the logic bench (scripts/logic_bench.tcl) and the reset test (scripts/logic_reset.tcl):
# the run folder, the tools, compiling and running, and reading what the benches print. Every
# failure is an error, so that a runner prints no figure for a run that did not happen.
package require Tcl 8.6

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the logic, leaf blocks first
    variable rtl {rtl/phase_decode.sv rtl/first_diff.sv rtl/ring_sub.sv rtl/vco_logic.sv}
    # the logic bench's cases, in the order that it runs them
    variable cases {dc overdrive sine span counts jitter reset random}
}

# Run folder: the argument, else signoff's $SIGNOFF_DIR
proc logic::folder {arguments} {
    if {[llength $arguments] > 1} {
        error "one run folder at most, not '$arguments'"
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no run folder: give one, or run through signoff"
    }
    set folder [file normalize $folder]
    file mkdir $folder
    return $folder
}

# A tool that must be on the path
proc logic::tool {name} {
    set found [auto_execok $name]
    if {$found eq ""} {
        error "$name is not installed or not on the path"
    }
    return [lindex $found 0]
}

# A file that must be there
proc logic::readable {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# Compile with Icarus into image; the log beside it
proc logic::compile {image sources} {
    set log [file rootname $image].compile.log
    set iverilog [tool iverilog]
    file delete $image
    set status [catch {exec $iverilog -g2012 -o $image {*}$sources >& $log} message]
    if {$status || ![file exists $image]} {
        error "iverilog could not compile [file tail $image] (see $log)"
    }
    return $image
}

# Run an Icarus image within limit seconds; returns its output, kept in log
proc logic::simulate {image log limit} {
    set command [list [tool timeout] $limit [tool vvp] -N $image]
    set status [catch {exec {*}$command >& $log} message options]
    set output [read_file $log]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {
            error "vvp ran past $limit s (see $log)"
        }
        error "vvp ended with status $code (see $log)"
    }
    return $output
}

proc logic::read_file {path} {
    set handle [open [readable $path] r]
    set text [read $handle]
    close $handle
    return $text
}

# A whole number in a line, for fields that must be counts
proc logic::count {text what} {
    if {![string is digit -strict $text]} {
        error "$what '$text' is not a count"
    }
    return [scan $text %d]
}

# What the logic bench printed: a dict of checks, failures, flagged and, for each case, its runs,
# checks, flagged and failures. Refuses an output without the window line, a case that is
# missing, ran no check or appears twice, a summary that the cases do not add up to, and an
# output with no summary (an early end).
proc logic::read_bench {text} {
    variable cases
    if {![regexp -line {^logic_bench: window (-?\d+) to (\d+) steps, back by up to (\d+) steps$} \
            $text -> low high back]} {
        error "the bench gives no window line"
    }
    set result [dict create window [list $low $high $back] cases {}]
    set sum_checks 0
    set sum_failures 0
    set sum_flagged 0
    foreach line [split $text \n] {
        if {![string match "case *" $line]} {
            continue
        }
        if {![regexp {^case (\w+): (\S+) runs, (\S+) checks, (\S+) flagged, (\S+) failures$} $line \
                -> name runs checks flagged failures]} {
            error "unreadable case line '$line'"
        }
        if {$name ni $cases} {
            error "unknown case '$name'"
        }
        if {[dict exists $result cases $name]} {
            error "case $name appears twice"
        }
        set values {}
        foreach field {runs checks flagged failures} {
            dict set values $field [count [set $field] "case $name: $field"]
        }
        if {[dict get $values runs] == 0 || [dict get $values checks] == 0} {
            error "case $name ran no check"
        }
        dict set result cases $name $values
        incr sum_checks [dict get $values checks]
        incr sum_failures [dict get $values failures]
        incr sum_flagged [dict get $values flagged]
    }
    foreach name $cases {
        if {![dict exists $result cases $name]} {
            error "case $name did not run"
        }
    }
    if {![regexp -line {^logic_bench: (\S+) cases, (\S+) checks, (\S+) failures$} $text -> \
            total checks failures]} {
        error "the bench gives no result line: it ended early"
    }
    set total [count $total "cases"]
    set checks [count $checks "checks"]
    set failures [count $failures "failures"]
    if {$total != [llength $cases] || $checks != $sum_checks || $failures != $sum_failures} {
        error "the result line ($total cases, $checks checks, $failures failures) does not add up\
            to the cases ([llength $cases], $sum_checks, $sum_failures)"
    }
    if {$checks == 0} {
        error "the bench ran no check"
    }
    dict set result checks $checks
    dict set result failures $failures
    dict set result flagged $sum_flagged
    return $result
}

# What one run of the reset test printed: a dict of checks, unknown, valid and changes. Refuses an
# output with no result line, one that ran no check, and one whose logic never gave a valid
# sample or a change of d (it did not run).
proc logic::read_reset {text} {
    if {![regexp -line {^logic_reset: (\S+) checks, (\S+) unknown outputs, (\S+) valid samples, (\S+) changes of d$} \
            $text -> checks unknown valid changes]} {
        error "the reset test gives no result line: it ended early"
    }
    set result [dict create]
    foreach field {checks unknown valid changes} {
        dict set result $field [count [set $field] $field]
    }
    if {[dict get $result checks] == 0} {
        error "the reset test ran no check"
    }
    if {[dict get $result valid] == 0 || [dict get $result changes] == 0} {
        error "the logic gave no valid sample or no change of d: it did not run"
    }
    return $result
}
