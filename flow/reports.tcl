# Flow report reading
namespace eval flow_reports {}

# Number from a report line, or an error
proc flow_reports::number {text pattern what} {
    set found [regexp -all -inline -line -- $pattern $text]
    if {[llength $found] == 0} {
        error "$what: no line matches"
    }
    if {[llength $found] != 2} {
        error "$what: more than one line matches"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# Setup and hold slack of one corner's timing report: {setup ns hold ns}
proc flow_reports::slacks {text} {
    if {![regexp -line {^corner (\S+)$} $text -> corner]} {
        error "timing report: no corner line"
    }
    set setup [number $text {^worst slack max (\S+)$} "setup slack at $corner"]
    set hold [number $text {^worst slack min (\S+)$} "hold slack at $corner"]
    return [dict create corner $corner setup $setup hold $hold]
}

# Cell count of a timing report
proc flow_reports::cells {text} {
    set count [number $text {^cells (\S+)$} "cell count"]
    if {![string is integer -strict $count] || $count <= 0} {
        error "cell count: '$count' is not a count"
    }
    return $count
}

# Worst setup and hold slack over the corners' report texts
proc flow_reports::worst_slacks {texts} {
    if {[llength $texts] == 0} {
        error "timing report: none given"
    }
    set setups {}
    set holds {}
    foreach text $texts {
        set slacks [slacks $text]
        lappend setups [dict get $slacks setup]
        lappend holds [dict get $slacks hold]
    }
    return [dict create setup [tcl::mathfunc::min {*}$setups] hold [tcl::mathfunc::min {*}$holds]]
}

# Violations that routing left: the detailed router's count after its last iteration and the
# nets that the last antenna check found
proc flow_reports::route_violations {text} {
    if {![regexp -line {Complete detail routing\.} $text]} {
        error "route log: detailed routing did not complete"
    }
    set total 0
    foreach {what pattern} {
        "violation count" {Number of violations = (\S+?)\.?$}
        "antenna count" {Found (\S+) net violations\.?$}
    } {
        set counts [regexp -all -inline -line -- $pattern $text]
        if {[llength $counts] == 0} {
            error "route log: no $what"
        }
        set count [lindex $counts end]
        if {![string is integer -strict $count] || $count < 0} {
            error "route log: $what '$count' is not a count"
        }
        incr total $count
    }
    return $total
}

# Text of a report file, or an error naming it
proc flow_reports::read {path} {
    if {![file isfile $path]} {
        error "missing report: $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "empty report: $path"
    }
    return $text
}
