# Ring modulation by the samplers
source [file join [file dirname [info script]] measure.tcl]

namespace eval kick {}

# Largest deviation of the four-cycle frequency from the window's mean, in percent
# Consecutive groups of four periods, the counter's pattern, so that only other modulation remains.
proc kick::wander {crossings from to} {
    set inside {}
    foreach time $crossings {
        if {$time >= $from && $time <= $to} {
            lappend inside $time
        }
    }
    set groups [expr {([llength $inside] - 1) / 4}]
    if {$groups < 2} {
        error "kick: [llength $inside] crossings between $from and $to, need 9 or more"
    }
    set mean [expr {4.0 * $groups / ([lindex $inside [expr {4 * $groups}]] - [lindex $inside 0])}]
    set worst 0.0
    for {set group 0} {$group < $groups} {incr group} {
        set first [lindex $inside [expr {4 * $group}]]
        set last [lindex $inside [expr {4 * $group + 4}]]
        set deviation [expr {abs(4.0 / ($last - $first) - $mean) / $mean * 100.0}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

measure::main kick {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tstart tdwell tmeas nlevels] start dwell window levels
    set crossings [dict create]
    foreach clock {on off} {
        set rows [measure::read_table [file join $folder kick_$clock.txt] 3]
        set times [measure::column $rows 0]
        foreach ring {A B} column {1 2} {
            dict set crossings $clock $ring [measure::rising_crossings $times [measure::column $rows $column] 0.0 $measure::ring_hysteresis]
        }
    }

    # shift and wander of each ring at each level
    set shifts {}
    set wanders {}
    set near_top ""
    for {set level 0} {$level < int($levels)} {incr level} {
        set stop [expr {$start + $level * $dwell}]
        set from [expr {$stop - $window}]
        foreach ring {A B} {
            set on [dict get $crossings on $ring]
            set off [dict get $crossings off $ring]
            set f_on [measure::window_frequency $on $from $stop 4]
            set f_off [measure::window_frequency $off $from $stop 4]
            set shift [expr {($f_on - $f_off) / $f_off * 100.0}]
            set wander_on [kick::wander $on $from $stop]
            set wander_off [kick::wander $off $from $stop]
            puts [format "level %d, ring %s: %.3f MHz clock held, %.3f MHz clocked, shift %+.3f%%, four-cycle wander %.3f%% clocked, %.3f%% held" \
                $level $ring [expr {$f_off / 1e6}] [expr {$f_on / 1e6}] $shift $wander_on $wander_off]
            lappend shifts [expr {abs($shift)}]
            lappend wanders $wander_on
            if {$ring eq "A" && $level > 0 && ($near_top eq "" || abs($f_off - 100e6) < abs($near_top - 100e6))} {
                set near_top $f_off
            }
        }
    }

    # one of the upper levels must put ring A within 1 MHz of twice the clock
    if {abs($near_top - 100e6) > 1e6} {
        error [format "ring A comes no nearer to 100 MHz than %.3f MHz: set the upper levels anew" [expr {$near_top / 1e6}]]
    }
    measure::figure shift_pct [tcl::mathfunc::max {*}$shifts]
    measure::figure wander_pct [tcl::mathfunc::max {*}$wanders]
}
