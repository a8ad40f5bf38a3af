# Pulse energy against the DC transfer
source [file join [file dirname [info script]] measure.tcl]

# Input at a time: -FS, a DC level, or a pulse rising in rise and falling back over fall
proc input_at {time plan} {
    dict with plan {
        set base [expr {-$full_scale}]
        set range [expr {2.0 * $full_scale}]
        for {set level 0} {$level < 3} {incr level} {
            set from [expr {$start + $level * $dwell}]
            if {$time > $from && $time <= $from + $dwell} {
                set step [expr {min(1.0, ($time - $from) / $edge)}]
                set previous [expr {$level == 0 ? 0.0 : [lindex $heights [expr {$level - 1}]]}]
                set height [expr {$previous + $step * ([lindex $heights $level] - $previous)}]
                return [expr {$base + $height * $range}]
            }
        }
        set back [expr {$start + 3 * $dwell}]
        if {$time > $back && $time <= $back + $edge} {
            return [expr {$base + (1.0 - ($time - $back) / $edge) * [lindex $heights 2] * $range}]
        }
        for {set pulse 0} {$pulse < 3} {incr pulse} {
            set at [expr {$first + $pulse * $period}]
            set elapsed [expr {$time - $at}]
            set height [lindex $heights $pulse]
            if {$elapsed > 0 && $elapsed <= $rise} {
                return [expr {$base + $height * $range * $elapsed / $rise}]
            } elseif {$elapsed > $rise && $elapsed < $rise + $fall} {
                return [expr {$base + $height * $range * (1.0 - ($elapsed - $rise) / $fall)}]
            }
        }
        return $base
    }
}

# Mean frequency over whole four-cycle groups, at least one
proc group_frequency {crossings from to} {
    set count 0
    foreach time $crossings {
        if {$time >= $from && $time <= $to} {
            incr count
        }
    }
    if {$count < 5} {
        error "[expr {$count - 1}] ring cycles between $from and $to, fewer than one group of four"
    }
    return [measure::window_frequency $crossings $from $to 4]
}

# Cubic through four points
proc lagrange {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} {
                set term [expr {$term * ($x - $xj) / ($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Expected excess cycles over [from, to]: the DC transfer along the input, less the baseline
proc expected_cycles {xs ys plan from to} {
    set base [lagrange $xs $ys [lindex $xs 0]]
    set step 0.05e-9
    set count [expr {int(ceil(($to - $from) / $step))}]
    set step [expr {($to - $from) / $count}]
    set sum 0.0
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$from + ($index + 0.5) * $step}]
        set sum [expr {$sum + ([lagrange $xs $ys [input_at $time $plan]] - $base) * $step}]
    }
    return $sum
}

# Measured excess cycles of one pulse over the baseline frequency
# The window runs from the last crossing before the pulse to a crossing a whole number of
# four-cycle groups later, because the round-trip counter repeats every four cycles and so does
# the spacing of the crossings.
proc measured_cycles {crossings at stop baseline returned} {
    set first ""
    set last ""
    set index 0
    foreach time $crossings {
        if {$time <= $at} {
            set first $index
        } elseif {$time <= $stop && $first ne "" && ($index - $first) % 4 == 0} {
            set last $index
        }
        incr index
    }
    if {$first eq "" || $last eq ""} {
        error "no whole group of four cycles spans the pulse at $at"
    }
    set t0 [lindex $crossings $first]
    set t1 [lindex $crossings $last]
    if {$t1 < $returned} {
        error "the window of the pulse at $at closes at $t1, before the ring is back at $returned"
    }
    return [list [expr {($last - $first) - $baseline * ($t1 - $t0)}] $t0 $t1]
}

measure::main pulse {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tstart tlevel tmeasdc tbase tpre tperiod trise tfall tedge vfs h1 h2 h3] \
        start dwell measured base pre period rise fall edge full_scale h1 h2 h3
    if {!($h1 < $h2 && $h2 < $h3)} {
        error "pulse heights must ascend"
    }
    set first [expr {$start + 3 * $dwell + $base}]
    set plan [dict create start $start dwell $dwell edge $edge first $first period $period \
        rise $rise fall $fall full_scale $full_scale heights [list $h1 $h2 $h3]]
    set rows [measure::read_table [file join $folder pulse_wave.txt] 3]
    set times [measure::column $rows 0]
    if {[lindex $times end] < $first + 3 * $period - 1e-12} {
        error "the run ends at [lindex $times end], before the last pulse's window"
    }

    # DC transfer of each ring at -FS, before the first pulse, and at the three heights
    set inputs [list [expr {-$full_scale}]]
    foreach height [list $h1 $h2 $h3] {
        lappend inputs [expr {-$full_scale + 2.0 * $full_scale * $height}]
    }
    set totals {}
    foreach ring {A B} column {1 2} {
        set crossings [measure::rising_crossings $times [measure::column $rows $column] 0.0]
        set frequencies [list [group_frequency $crossings [expr {$first - $pre}] $first]]
        for {set level 1} {$level <= 3} {incr level} {
            set stop [expr {$start + $level * $dwell}]
            lappend frequencies [group_frequency $crossings [expr {$stop - $measured}] $stop]
        }
        foreach input $inputs frequency $frequencies {
            puts [format "ring %s at %+.4f V: %.4f MHz" $ring $input [expr {$frequency / 1e6}]]
        }

        # each pulse, measured and expected
        set pulse_totals {}
        for {set pulse 0} {$pulse < 3} {incr pulse} {
            set at [expr {$first + $pulse * $period}]
            lassign [measured_cycles $crossings $at [expr {$at + $period}] [lindex $frequencies 0] \
                [expr {$at + $rise + $fall}]] cycles t0 t1
            set expected [expected_cycles $inputs $frequencies $plan $t0 $t1]
            puts [format "ring %s pulse %d: %.4f cycles over %.1f ns, %.4f from the DC transfer" \
                $ring [expr {$pulse + 1}] $cycles [expr {($t1 - $t0) * 1e9}] $expected]
            lappend pulse_totals [list $cycles $expected]
        }
        lappend totals $pulse_totals
    }

    # A - B, two-point corrected through no pulse and the largest
    set measured_list {}
    set expected_list {}
    foreach a [lindex $totals 0] b [lindex $totals 1] {
        lappend measured_list [expr {[lindex $a 0] - [lindex $b 0]}]
        lappend expected_list [expr {[lindex $a 1] - [lindex $b 1]}]
    }
    set largest [lindex $measured_list end]
    if {$largest == 0 || [lindex $expected_list end] == 0} {
        error "the largest pulse advances nothing"
    }
    set gain [expr {$largest / [lindex $expected_list end]}]
    set worst 0.0
    foreach height [list $h1 $h2 $h3] got $measured_list want $expected_list {
        set deviation [expr {100.0 * ($got - $gain * $want) / $largest}]
        puts [format "pulse of %.2f of the range: A-B %.4f cycles, DC transfer %.4f, kept %.3f%%, %+.4f%% of the largest after correction" \
            $height $got $want [expr {100.0 * $got / $want}] $deviation]
        set worst [expr {max($worst, abs($deviation))}]
    }
    measure::figure energy_nl_pct $worst
}
