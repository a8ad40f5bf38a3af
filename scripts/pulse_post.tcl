# Pulse energy through the logic against the DC transfer
# Reads the logic's codes (codes.txt, from scripts/replay.tcl), the ring waves and supplies
# (pulse_wave.txt) and the detector probe's sweep (detector_sweep.txt) of a run of benches/pulse.sp.
source [file join [file dirname [info script]] measure.tcl]

# Samples of the logic: {instant d adv_a adv_b ovr}, one a clock cycle from the first valid one
# The line written at a rising clock edge carries the advance between the words sampled two and
# three edges before (sample register on the falling edge, first difference and output register
# on the next two rising edges), so its instant is the time of the line two before.
proc logic_samples {rows} {
    set samples {}
    set times {}
    set started 0
    foreach row $rows {
        lassign $row time valid overrange code - advance_a advance_b
        set time [expr {$time * 1e-9}]
        if {[llength $times] && $time <= [lindex $times end]} {
            error [format "codes.txt: time runs backwards at %.3f ns" [expr {$time * 1e9}]]
        }
        lappend times $time
        if {!$valid} {
            if {$started} {
                error [format "codes.txt: the sample at %.3f ns is not valid after valid ones" [expr {$time * 1e9}]]
            }
            continue
        }
        set started 1
        if {$code != $advance_a - $advance_b} {
            error [format "codes.txt: d is %d at %.3f ns, not A - B = %d" $code [expr {$time * 1e9}] [expr {$advance_a - $advance_b}]]
        }
        if {[llength $times] < 3} {
            error "codes.txt: a valid sample on the first two lines"
        }
        lappend samples [list [lindex $times end-2] $code $advance_a $advance_b $overrange]
    }
    if {[llength $samples] == 0} {
        error "codes.txt: no valid sample"
    }
    return $samples
}

# Running sums of one column from the first sample: {instant sum} each
proc running_sums {samples column} {
    set sum 0
    set points {}
    foreach sample $samples {
        incr sum [lindex $sample $column]
        lappend points [list [lindex $sample 0] $sum]
    }
    return $points
}

# Level of a ring from its phase-0 crossings inside [from, to], in cycles a second
# Whole four-cycle groups where the window holds one or more (the round-trip counter repeats every
# four cycles), else every period inside; three crossings at least.
proc ring_level {crossings from to what} {
    if {[catch {measure::window_frequency $crossings $from $to 4} frequency]} {
        error [format "%s: %s" $what $frequency]
    }
    return $frequency
}

# Pulse energies of a running sum against a baseline rate
# On the flat -FS stretches (before the first pulse, and after each pulse's return and settling
# until the next) the sum less the baseline is flat, raised by each pulse's energy once it has
# passed. Each energy is the step between the means of the stretches on either side, so the
# quantization of a few samples averages out, as in a flat-top energy filter. flats: {from to} of
# each stretch, the first before the first pulse. Returns {energies spread}: spread is the largest
# range of the sum less the baseline within one stretch.
proc pulse_energies {sums rate flats what} {
    set means {}
    set spread 0.0
    foreach flat $flats {
        lassign $flat from to
        set values {}
        foreach point $sums {
            lassign $point instant sum
            if {$instant >= $from && $instant <= $to} {
                lappend values [expr {$sum - $rate * $instant}]
            }
        }
        if {[llength $values] < 2} {
            error [format "%s: %d samples on the flat -FS between %.3f and %.3f us, need 2 or more" \
                $what [llength $values] [expr {$from * 1e6}] [expr {$to * 1e6}]]
        }
        lappend means [measure::mean $values]
        set spread [expr {max($spread, [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    }
    set energies {}
    for {set index 1} {$index < [llength $means]} {incr index} {
        lappend energies [expr {[lindex $means $index] - [lindex $means [expr {$index - 1}]]}]
    }
    return [list $energies $spread]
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

# Input of a pulse, elapsed after its start: from -FS up in rise, back down over fall
proc pulse_input {elapsed height plan} {
    dict with plan {
        set base [expr {-$full_scale}]
        set range [expr {2.0 * $full_scale}]
        if {$elapsed <= 0 || $elapsed >= $rise + $fall} {
            return $base
        }
        if {$elapsed <= $rise} {
            return [expr {$base + $height * $range * $elapsed / $rise}]
        }
        return [expr {$base + $height * $range * (1.0 - ($elapsed - $rise) / $fall)}]
    }
}

# Expected energy of a pulse: the DC transfer along its input, less the baseline, in steps
proc expected_energy {xs rates height plan} {
    set base [lindex $rates 0]
    set span [expr {[dict get $plan rise] + [dict get $plan fall]}]
    set count [expr {int(ceil($span / 0.05e-9))}]
    set step [expr {$span / $count}]
    set sum 0.0
    for {set index 0} {$index < $count} {incr index} {
        set input [pulse_input [expr {($index + 0.5) * $step}] $height $plan]
        set sum [expr {$sum + ([lagrange $xs $rates $input] - $base) * $step}]
    }
    return $sum
}

# Ring phase in cycles at a time, counted from its first phase-0 crossing, linear between crossings
proc ring_phase {crossings time what} {
    set count [llength $crossings]
    if {$count < 2 || $time < [lindex $crossings 0] || $time >= [lindex $crossings end]} {
        error [format "%s: no phase-0 crossing on both sides of %.3f ns" $what [expr {$time * 1e9}]]
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $crossings $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $crossings $low]
    set t1 [lindex $crossings $high]
    return [expr {$low + ($time - $t0) / ($t1 - $t0)}]
}

# The last crossing at or before a time, or -1 where there is none
proc crossing_before {crossings time} {
    set found -1
    foreach crossing $crossings {
        if {$crossing > $time} {
            break
        }
        set found $crossing
    }
    return $found
}

# Whether a time lies between two crossings inside [from, to]
proc quiet {crossings time from to} {
    set before [crossing_before $crossings $time]
    if {$before < $from} {
        return 0
    }
    foreach crossing $crossings {
        if {$crossing > $time} {
            return [expr {$crossing <= $to}]
        }
    }
    return 0
}

# Detector trip: the VR at which the probe's detector node falls through half its supply
# rows: {sweep vr detect supply}, VR ascending. The node must start high, end low and cross once.
proc detector_trip {rows} {
    if {[llength $rows] < 3} {
        error "detector_sweep.txt: [llength $rows] points"
    }
    set trip ""
    set previous ""
    foreach row $rows {
        lassign $row - vr detect supply
        set half [expr {$supply / 2.0}]
        if {$previous ne ""} {
            lassign $previous vr0 detect0 half0
            if {$vr <= $vr0} {
                error "detector_sweep.txt: VR does not ascend at $vr"
            }
            if {$detect0 >= $half0 && $detect < $half} {
                if {$trip ne ""} {
                    error "detector_sweep.txt: the detector falls through half its supply twice"
                }
                set share [expr {($detect0 - $half0) / (($detect0 - $half0) - ($detect - $half))}]
                set trip [expr {$vr0 + $share * ($vr - $vr0)}]
            } elseif {$detect0 < $half0 && $detect >= $half} {
                error "detector_sweep.txt: the detector rises with VR at $vr"
            }
        }
        set previous [list $vr $detect $half]
    }
    if {$trip eq ""} {
        error "detector_sweep.txt: the detector never falls through half its supply"
    }
    return $trip
}

measure::main pulse {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tup tmeasup ttop tmeastop tlow tmeaslow tbase tpre tperiod \
        trise tfall tsettle vfs h1 h2 h3] up measured_up top measured_top low measured_low base pre \
        period rise fall settle full_scale h1 h2 h3
    if {!($h1 < $h2 && $h2 < $h3)} {
        error "pulse heights must ascend"
    }
    set heights [list $h1 $h2 $h3]
    set back [expr {$up + $top + $low}]
    set first [expr {$back + $base}]
    set stop [expr {$first + 3 * $period}]
    set plan [dict create rise $rise fall $fall full_scale $full_scale]
    set returned [expr {$rise + $fall + $settle}]
    if {$returned >= $period} {
        error "a pulse's return and settling outlast its period"
    }

    # the logic's samples; the replay stops at the run's last clock edge, and the last two words
    # are still in the logic's pipeline there, so the samples end up to three periods early
    set samples [logic_samples [measure::read_table [file join $folder codes.txt] 9]]
    if {[lindex $samples end 0] < $stop - 80e-9} {
        error [format "the logic's samples end at %.3f us, before the last pulse's window ends at %.3f us" \
            [expr {[lindex $samples end 0] * 1e6}] [expr {$stop * 1e6}]]
    }
    if {[lindex $samples 0 0] > $first - $pre} {
        error [format "the logic's first valid sample at %.3f us comes after the baseline's window" [expr {[lindex $samples 0 0] * 1e6}]]
    }
    set wave [measure::read_table [file join $folder pulse_wave.txt] 5]
    set times [measure::column $wave 0]
    if {[lindex $times end] < $stop - 1e-12} {
        error [format "the wave ends at %.3f us, before the last pulse's window ends at %.3f us" \
            [expr {[lindex $times end] * 1e6}] [expr {$stop * 1e6}]]
    }
    set crossings(A) [measure::rising_crossings $times [measure::column $wave 1] 0.0 $measure::ring_hysteresis]
    set crossings(B) [measure::rising_crossings $times [measure::column $wave 2] 0.0 $measure::ring_hysteresis]

    # DC transfer of each ring at -FS and the three heights, from its phase-0 crossings, in steps
    # a second (14 steps a cycle)
    set inputs [list [expr {-$full_scale}]]
    foreach height $heights {
        lappend inputs [expr {-$full_scale + 2.0 * $full_scale * $height}]
    }
    set windows [list [list $first $pre] [list $back $measured_low] [list $up $measured_up] \
        [list [expr {$up + $top}] $measured_top]]
    foreach ring {A B} {
        set rates($ring) {}
        foreach input $inputs window $windows {
            lassign $window end length
            set frequency [ring_level $crossings($ring) [expr {$end - $length}] $end \
                [format "ring %s at %+.4f V" $ring $input]]
            puts [format "ring %s at %+.4f V: %.4f MHz, %.3f steps a sample" $ring $input \
                [expr {$frequency / 1e6}] [expr {14.0 * $frequency * 20e-9}]]
            lappend rates($ring) [expr {14.0 * $frequency}]
        }
    }
    set rates(d) [lmap a $rates(A) b $rates(B) {expr {$a - $b}}]

    # energies of d and of each ring's advance over the flat -FS stretches, and from the DC transfer
    set flats [list [list [expr {$first - $pre}] $first]]
    for {set pulse 0} {$pulse < 3} {incr pulse} {
        set at [expr {$first + $pulse * $period}]
        lappend flats [list [expr {$at + $returned}] [expr {$at + $period}]]
    }
    foreach name {d A B} column {1 2 3} {
        lassign [pulse_energies [running_sums $samples $column] [lindex $rates($name) 0] $flats $name] energies spread
        set expected [lmap height $heights {expected_energy $inputs $rates($name) $height $plan}]
        set result($name) [list $energies $expected]
        puts [format "%s: flat -FS stretches span up to %.2f steps about the baseline" $name $spread]
        foreach height $heights energy $energies want $expected {
            puts [format "%s pulse of %.2f of the range: %.3f steps, DC transfer %.3f, kept %.3f%%" \
                $name $height $energy $want [expr {100.0 * $energy / $want}]]
        }
    }

    # d's energies, two-point corrected through no pulse and the largest
    lassign $result(d) energies expected
    set largest [lindex $energies end]
    if {$largest <= 0 || [lindex $expected end] <= 0} {
        error "the largest pulse advances A - B by nothing"
    }
    set gain [expr {$largest / [lindex $expected end]}]
    set worst 0.0
    foreach height $heights got $energies want $expected {
        set deviation [expr {100.0 * ($got - $gain * $want) / $largest}]
        puts [format "pulse of %.2f of the range: %+.4f%% of the largest after correction" $height $deviation]
        set worst [expr {max($worst, abs($deviation))}]
    }

    # the same energies from the rings' phase-0 edges at the same instants, without the logic's
    # quantization: where the two figures part, the logic's steps limit the reading
    set phases {}
    foreach flat $flats quiet_from [concat [list [expr {$first - $pre}]] \
            [lmap pulse {0 1 2} {expr {$first + $pulse * $period + $rise + $fall}}]] {
        lassign $flat from to
        foreach sample $samples {
            set instant [lindex $sample 0]
            if {$instant >= $from && $instant <= $to && [quiet $crossings(A) $instant $quiet_from $to]
                    && [quiet $crossings(B) $instant $quiet_from $to]} {
                lappend phases [list $instant [expr {14.0 * ([ring_phase $crossings(A) $instant A] - [ring_phase $crossings(B) $instant B])}]]
            }
        }
    }
    if {[catch {pulse_energies $phases [lindex $rates(d) 0] $flats edges} found]} {
        puts "edges: no reading ($found)"
    } else {
        set edge_energies [lindex $found 0]
        set edge_gain [expr {[lindex $edge_energies end] / [lindex $expected end]}]
        set edge_worst 0.0
        foreach got $edge_energies want $expected {
            set edge_worst [expr {max($edge_worst, abs(100.0 * ($got - $edge_gain * $want) / [lindex $edge_energies end]))}]
        }
        puts [format "edges: %s steps" [join [lmap value $edge_energies {format %.3f $value}] " "]]
        measure::figure edges_nl_pct $edge_worst
    }

    # summed d over each pulse's window against the rings' phase-0 edges, and ovr inside
    # The phase between two crossings is taken as linear, so the window opens at the last sample
    # with a crossing of each ring between it and the pulse, and closes at the last sample of the
    # period that lies between two crossings of each ring after the pulse's return.
    set mismatch 0.0
    set flagged 0
    for {set pulse 0} {$pulse < 3} {incr pulse} {
        set at [expr {$first + $pulse * $period}]
        set opens [expr {min([crossing_before $crossings(A) $at], [crossing_before $crossings(B) $at])}]
        set back_at [expr {$at + $rise + $fall}]
        set closes [expr {$at + $period}]
        set opening ""
        set closing ""
        set summed 0
        set inside 0
        set carried 0
        foreach sample $samples {
            set instant [lindex $sample 0]
            if {$instant < $opens} {
                set opening $instant
            } elseif {[quiet $crossings(A) $instant $back_at $closes] && [quiet $crossings(B) $instant $back_at $closes]} {
                set closing $instant
            }
        }
        if {$opening eq "" || $closing eq ""} {
            error [format "pulse %d: no window of samples from before %.3f us to after its return" [expr {$pulse + 1}] [expr {$at * 1e6}]]
        }
        foreach sample $samples {
            lassign $sample instant code - - overrange
            if {$instant > $opening && $instant <= $closing} {
                incr summed $code
                incr inside
            }
            if {$instant > $at && $instant <= $at + $period} {
                incr carried $overrange
            }
        }
        set what "pulse [expr {$pulse + 1}]"
        set edges {}
        foreach ring {A B} {
            lappend edges [expr {[ring_phase $crossings($ring) $closing "$what, ring $ring"] \
                - [ring_phase $crossings($ring) $opening "$what, ring $ring"]}]
        }
        lassign $edges edges_a edges_b
        set counted [expr {14.0 * ($edges_a - $edges_b)}]
        puts [format "pulse %d, %.3f to %.3f us: summed d %d over %d samples, 14 x (%.3f - %.3f) edges = %.3f, ovr on %d" \
            [expr {$pulse + 1}] [expr {$opening * 1e6}] [expr {$closing * 1e6}] $summed $inside \
            $edges_a $edges_b $counted $carried]
        measure::figure summed_d_[expr {$pulse + 1}] $summed
        measure::figure edge_steps_[expr {$pulse + 1}] $counted
        set mismatch [expr {max($mismatch, abs($summed - $counted))}]
        incr flagged $carried
    }

    # least margin between each ring's supply and the detector's trip after start-up
    set trip [detector_trip [measure::read_table [file join $folder detector_sweep.txt] 4]]
    set from [expr {$up - $measured_up}]
    set margin ""
    foreach ring {A B} column {3 4} {
        set lowest ""
        foreach time $times value [measure::column $wave $column] {
            if {$time >= $from && ($lowest eq "" || $value < [lindex $lowest 1])} {
                set lowest [list $time $value]
            }
        }
        lassign $lowest time value
        puts [format "VR %s: lowest %.4f V at %.4f us, %.4f V above the trip" $ring $value [expr {$time * 1e6}] [expr {$value - $trip}]]
        if {$margin eq "" || $value - $trip < $margin} {
            set margin [expr {$value - $trip}]
        }
    }
    puts [format "detector trips at VR = %.4f V" $trip]

    measure::figure energy_nl_pct $worst
    measure::figure sum_mismatch_steps $mismatch
    measure::figure ovr_in_pulse $flagged
    measure::figure detector_margin_v $margin
}
