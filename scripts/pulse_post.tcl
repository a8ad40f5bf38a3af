# Pulse energy against the DC transfer
source [file join [file dirname [info script]] measure.tcl]

# Input at a time: mid-scale at start-up, a DC level, -FS, or a pulse rising in rise and falling
# back over fall
proc input_at {time plan} {
    dict with plan {
        set base [expr {-$full_scale}]
        set range [expr {2.0 * $full_scale}]
        set previous 0.5
        set from $start
        foreach height $heights dwell $dwells {
            if {$time > $from && $time <= $from + $dwell} {
                set step [expr {min(1.0, ($time - $from) / $edge)}]
                return [expr {$base + ($previous + $step * ($height - $previous)) * $range}]
            }
            set previous $height
            set from [expr {$from + $dwell}]
        }
        if {$time <= $start} {
            return [expr {$base + 0.5 * $range}]
        }
        if {$time > $from && $time <= $from + $edge} {
            return [expr {$base + (1.0 - ($time - $from) / $edge) * $previous * $range}]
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

# Ring frequency and the four-cycle pattern of its crossings
# The round-trip counter repeats every four cycles and so does the spacing of the crossings, so
# crossing j is fitted as b(j mod 4) + j T: one period for all, one offset for each residue.
# Returns {frequency offsets} with the crossing indices of the whole list; five crossings at least.
proc ring_fit {crossings from to} {
    set points {}
    set index 0
    foreach time $crossings {
        if {$time >= $from && $time <= $to} {
            lappend points [list $index $time]
        }
        incr index
    }
    if {[llength $points] < 5} {
        error "[expr {[llength $points] - 1}] ring cycles between $from and $to, fewer than four"
    }
    foreach residue {0 1 2 3} {
        set sum_j($residue) 0.0
        set sum_t($residue) 0.0
        set count($residue) 0
    }
    foreach point $points {
        lassign $point j time
        set residue [expr {$j % 4}]
        set sum_j($residue) [expr {$sum_j($residue) + $j}]
        set sum_t($residue) [expr {$sum_t($residue) + $time}]
        incr count($residue)
    }
    set numerator 0.0
    set denominator 0.0
    foreach point $points {
        lassign $point j time
        set residue [expr {$j % 4}]
        set dj [expr {$j - $sum_j($residue) / $count($residue)}]
        set numerator [expr {$numerator + $dj * ($time - $sum_t($residue) / $count($residue))}]
        set denominator [expr {$denominator + $dj * $dj}]
    }
    set period [expr {$numerator / $denominator}]
    set offsets {}
    foreach residue {0 1 2 3} {
        lappend offsets [expr {($sum_t($residue) - $period * $sum_j($residue)) / $count($residue)}]
    }
    return [list [expr {1.0 / $period}] $offsets]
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

# Measured excess cycles of one pulse over the baseline
# From the last crossing before the pulse to the last one in its window. Each end is taken back to
# the baseline's pattern by its own residue, so the window need not hold whole groups of four.
proc measured_cycles {crossings at stop baseline returned} {
    lassign $baseline frequency offsets
    set first ""
    set last ""
    set index 0
    foreach time $crossings {
        if {$time <= $at} {
            set first $index
        } elseif {$time <= $stop} {
            set last $index
        }
        incr index
    }
    if {$first eq "" || $last eq ""} {
        error "no ring crossing before or inside the pulse at $at"
    }
    set t0 [lindex $crossings $first]
    set t1 [lindex $crossings $last]
    if {$t1 < $returned} {
        error "the window of the pulse at $at closes at $t1, before the ring is back at $returned"
    }
    set shift [expr {[lindex $offsets [expr {$last % 4}]] - [lindex $offsets [expr {$first % 4}]]}]
    return [list [expr {($last - $first) - $frequency * ($t1 - $t0 - $shift)}] $t0 $t1]
}

measure::main pulse {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tstart tlevel tmeasdc tlast tmeaslast tbase tpre tperiod \
        trise tfall tedge vfs h1 h2 h3] start dwell measured last measured_last base pre period \
        rise fall edge full_scale h1 h2 h3
    if {!($h1 < $h2 && $h2 < $h3)} {
        error "pulse heights must ascend"
    }
    set dwells [list $dwell $dwell $last]
    set windows [list $measured $measured $measured_last]
    set first [expr {$start + 2 * $dwell + $last + $base}]
    set plan [dict create start $start dwells $dwells edge $edge first $first period $period \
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
        set crossings [measure::rising_crossings $times [measure::column $rows $column] 0.0 $measure::ring_hysteresis]
        set baseline [ring_fit $crossings [expr {$first - $pre}] $first]
        set frequencies [list [lindex $baseline 0]]
        set stop $start
        foreach level_dwell $dwells window $windows {
            set stop [expr {$stop + $level_dwell}]
            lappend frequencies [lindex [ring_fit $crossings [expr {$stop - $window}] $stop] 0]
        }
        foreach input $inputs frequency $frequencies {
            puts [format "ring %s at %+.4f V: %.4f MHz" $ring $input [expr {$frequency / 1e6}]]
        }

        # each pulse, measured and expected
        set pulse_totals {}
        for {set pulse 0} {$pulse < 3} {incr pulse} {
            set at [expr {$first + $pulse * $period}]
            lassign [measured_cycles $crossings $at [expr {$at + $period}] $baseline \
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
