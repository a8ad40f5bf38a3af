# Loop gain from Fourier sums of both tone polarities
source [file join [file dirname [info script]] measure.tcl]

# Share of a bin that a tone must keep from every multiple of a quarter of a ring's frequency, where
# the round-trip counter's lines lie; rectangular windows leak a line this close almost whole.
set quarter_guard 0.25
# Largest half-sum of the two runs' injected phasors, of their half-difference, for a run counted
# as inverted
set inversion_limit 0.5

# Tone frequencies named prefix1, prefix2, ... in the deck, ascending
proc tones_of {params prefix} {
    set tones {}
    dict for {name value} $params {
        if {[regexp "^${prefix}\[0-9\]+\$" $name]} {
            lappend tones $value
        }
    }
    if {[llength $tones] < 2} {
        error "the deck names fewer than two $prefix frequencies"
    }
    return [lsort -real $tones]
}

# Phasors of columns first .. first+3 at each tone: a list for each tone
proc tone_phasors {rows first tones start stop} {
    set times [measure::column $rows 0]
    set columns {}
    foreach offset {0 1 2 3} {
        lappend columns [measure::column $rows [expr {$first + $offset}]]
    }
    set phasors {}
    foreach tone $tones {
        set list {}
        foreach values $columns {
            lappend list [measure::fourier $times $values $tone $start $stop]
        }
        lappend phasors $list
    }
    return $phasors
}

# Complex sum and scaling of {re im}
proc add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc scale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

# Mean of the run as it is and the inverted run with its sign turned back: (as is - inverted) / 2.
# Even-order products and lines that do not follow the tones are the same in both runs and cancel.
proc polarity_mean {plain inverted} {
    set mean {}
    foreach one $plain other $inverted {
        set list {}
        foreach a $one b $other {
            lappend list [scale [add $a [scale $b -1]] 0.5]
        }
        lappend mean $list
    }
    return $mean
}

# The inverted run sign turned back
proc turned_back {inverted} {
    set back {}
    foreach one $inverted {
        set list {}
        foreach a $one {
            lappend list [scale $a -1]
        }
        lappend back $list
    }
    return $back
}

# Refuse an inverted run whose injected tones did not turn: half-sum against half-difference of
# the injected phasor, the sum of the four signals' phasors with the given weights (load less driver
# voltage for a voltage tone, the currents into driver and load for a current tone)
proc check_inverted {plain inverted tones weights what} {
    global inversion_limit
    foreach tone $tones one $plain other $inverted {
        set a {0 0}
        set b {0 0}
        foreach weight $weights x $one y $other {
            set a [add $a [scale $x $weight]]
            set b [add $b [scale $y $weight]]
        }
        set sum [measure::magnitude [add $a $b]]
        set difference [measure::magnitude [add $a [scale $b -1]]]
        if {$difference == 0 || $sum > $inversion_limit * $difference} {
            error [format "the inverted run's %s tone at %.3f MHz is not inverted (half-sum %.3g against half-difference %.3g)" \
                $what [expr {$tone / 1e6}] [expr {$sum / 2}] [expr {$difference / 2}]]
        }
    }
}

# Gain at each tone from its phasors: sign * phasor(numerator) / phasor(denominator)
proc tone_gains {phasors numerator denominator sign} {
    set gains {}
    foreach list $phasors {
        lassign [lindex $list $numerator] re im
        lappend gains [measure::divide [list [expr {$sign * $re}] [expr {$sign * $im}]] [lindex $list $denominator]]
    }
    return $gains
}

# Gain at a voltage tone carried from the neighbouring current tones
proc carried_gain {tones gains frequency} {
    for {set index 1} {$index < [llength $tones]} {incr index} {
        set f0 [lindex $tones [expr {$index - 1}]]
        set f1 [lindex $tones $index]
        if {$f0 <= $frequency && $frequency <= $f1} {
            return [measure::interpolate_phasor $f0 [lindex $gains [expr {$index - 1}]] \
                $f1 [lindex $gains $index] $frequency]
        }
    }
    error "voltage tone $frequency Hz lies outside the current tones"
}

# Loop gain points at the voltage tones: {frequencies T Tv Ti}
# The current-injection gain, smooth across the span, is carried to each voltage tone from its
# neighbours, and T follows from both (Middlebrook). The voltage-injection gain turns through 180
# degrees above the crossover and is not carried: points at the current tones read up to 3 degrees
# wrong on a loop with a known answer.
proc loop_points {voltage_tones current_tones voltage_phasors current_phasors} {
    set voltage_gains [tone_gains $voltage_phasors 0 1 -1]
    set current_gains [tone_gains $current_phasors 2 3 1]
    set loop {}
    set by_current {}
    foreach tone $voltage_tones tv $voltage_gains {
        set ti [carried_gain $current_tones $current_gains $tone]
        lappend loop [measure::combine_injections $tv $ti]
        lappend by_current $ti
    }
    return [list $voltage_tones $loop $voltage_gains $by_current]
}

# Least distance of the tones from a multiple of a quarter of a ring's frequency, in bins
proc quarter_clearance {tones ring_frequency bin} {
    set quarter [expr {$ring_frequency / 4.0}]
    set least ""
    foreach tone $tones {
        set multiple [expr {max(1, round($tone / $quarter))}]
        set distance [expr {abs($tone - $multiple * $quarter) / $bin}]
        if {$least eq "" || $distance < [lindex $least 0]} {
            set least [list $distance $tone $multiple]
        }
    }
    return $least
}

# Compare the figures of full and half tone amplitude runs: FULL and HALF are signoff sim --out folders
proc compare_amplitudes {full half} {
    set failures {}
    set corners 0
    foreach folder [lsort [glob -nocomplain -type d [file join $full spec loop *]]] {
        set corner [file tail $folder]
        set partner ""
        foreach candidate [glob -nocomplain -type d [file join $half spec loop *]] {
            set name [file tail $candidate]
            if {$name eq $corner || [string match "${corner}_tonescale_*" $name]} {
                set partner $candidate
            }
        }
        if {$partner eq ""} {
            error "no half-amplitude run for $corner under $half"
        }
        incr corners
        foreach side [list $folder $partner] key {full half} {
            set path [file join $side post.log]
            set text [measure::read_text $path]
            foreach name {pm_deg ugf_mhz pm_half_diff_deg ugf_half_diff_pct} {
                set values {}
                foreach line [split $text \n] {
                    if {[regexp "^$name = (\\S+)\$" $line -> value]} {
                        if {![string is double -strict $value]} {
                            error "$path: $name reads '$value'"
                        }
                        lappend values $value
                    }
                }
                if {[llength $values] != 4} {
                    error "$path holds [llength $values] values of $name, expected 4"
                }
                dict set figures $key $name $values
            }
        }
        puts "$corner: full and half tone amplitude (half-differences in brackets)"
        foreach label {{A +FS} {B +FS} {A -FS} {B -FS}} index {0 1 2 3} {
            set pm_full [lindex [dict get $figures full pm_deg] $index]
            set pm_half [lindex [dict get $figures half pm_deg] $index]
            set ugf_full [lindex [dict get $figures full ugf_mhz] $index]
            set ugf_half [lindex [dict get $figures half ugf_mhz] $index]
            set pm_change [expr {$pm_half - $pm_full}]
            set ugf_change [expr {100.0 * ($ugf_half - $ugf_full) / $ugf_full}]
            puts [format "  loop %s at %s: pm %6.2f (%+.2f) and %6.2f (%+.2f) deg, change %+.2f deg; ugf %7.3f (%+.2f%%) and %7.3f (%+.2f%%) MHz, change %+.2f%%" \
                [lindex $label 0] [lindex $label 1] \
                $pm_full [lindex [dict get $figures full pm_half_diff_deg] $index] \
                $pm_half [lindex [dict get $figures half pm_half_diff_deg] $index] $pm_change \
                $ugf_full [lindex [dict get $figures full ugf_half_diff_pct] $index] \
                $ugf_half [lindex [dict get $figures half ugf_half_diff_pct] $index] $ugf_change]
            if {abs($pm_change) > 1.0 || abs($ugf_change) > 3.0} {
                lappend failures "$corner loop $label"
            }
        }
    }
    if {$corners == 0} {
        error "no loop runs under $full"
    }
    if {[llength $failures] > 0} {
        error "full and half amplitude disagree by more than 1 degree or 3% at: [join $failures {, }]"
    }
    puts "full and half amplitude agree within 1 degree and 3% at $corners corners"
}

if {[lindex $argv 0] eq "--compare"} {
    measure::main loop {
        if {[llength $argv] != 3} {
            error "usage: loop_post.tcl --compare FULL HALF"
        }
        compare_amplitudes [lindex $argv 1] [lindex $argv 2]
    }
}

measure::main loop {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tfirst tswitch tmeas] first switch window
    set voltage_tones [tones_of $params vtone]
    set current_tones [tones_of $params itone]
    set tones [lsort -real [concat $voltage_tones $current_tones]]
    set bin [expr {1.0 / $window}]
    set plain_rows [measure::read_table [file join $folder loop_wave.txt] 9]
    set inverted_rows [measure::read_table [file join $folder loop_wave_inverted.txt] 9]
    set ring_rows [measure::read_table [file join $folder loop_ring.txt] 3]
    set pair_rows [measure::read_table [file join $folder loop_pair.txt] 9]

    foreach end {+FS -FS} phase {0 1} {
        set start [expr {$first + $phase * ($window + $switch)}]
        set stop [expr {$start + $window}]

        # the tones must keep clear of the counters' lines at a quarter of each ring's frequency
        set inside [measure::window_rows $ring_rows $start $stop]
        set times [measure::column $inside 0]
        foreach ring {A B} column {1 2} {
            set crossings [measure::rising_crossings $times [measure::column $inside $column] 0.0 $measure::ring_hysteresis]
            set frequency [measure::window_frequency $crossings $start $stop]
            lassign [quarter_clearance $tones $frequency $bin] clearance tone multiple
            puts [format "ring %s at %s: %.3f MHz, tones at least %.2f bin from a multiple of its quarter (%.3f MHz, %d times the quarter)" \
                $ring $end [expr {$frequency / 1e6}] $clearance [expr {$tone / 1e6}] $multiple]
            if {$clearance < $quarter_guard} {
                error [format "the tone at %.3f MHz lies %.2f bin from %d times a quarter of ring %s's %.3f MHz at %s, within %.2f bin" \
                    [expr {$tone / 1e6}] $clearance $multiple $ring [expr {$frequency / 1e6}] $end $quarter_guard]
            }
        }

        # T at each tone, loop A and B, from the mean of both polarities and from each run alone
        set plain [measure::window_rows $plain_rows $start $stop]
        set inverted [measure::window_rows $inverted_rows $start $stop]
        foreach ring {A B} base {1 5} {
            set voltage_plain [tone_phasors $plain $base $voltage_tones $start $stop]
            set voltage_inverted [tone_phasors $inverted $base $voltage_tones $start $stop]
            set current_plain [tone_phasors $plain $base $current_tones $start $stop]
            set current_inverted [tone_phasors $inverted $base $current_tones $start $stop]
            check_inverted $voltage_plain $voltage_inverted $voltage_tones {-1 1 0 0} "loop $ring voltage"
            check_inverted $current_plain $current_inverted $current_tones {0 0 1 1} "loop $ring current"

            set runs [dict create]
            dict set runs mean [loop_points $voltage_tones $current_tones \
                [polarity_mean $voltage_plain $voltage_inverted] [polarity_mean $current_plain $current_inverted]]
            dict set runs plain [loop_points $voltage_tones $current_tones $voltage_plain $current_plain]
            dict set runs inverted [loop_points $voltage_tones $current_tones \
                [turned_back $voltage_inverted] [turned_back $current_inverted]]

            lassign [dict get $runs mean] frequencies gains by_voltage by_current
            set plain_gains [lindex [dict get $runs plain] 1]
            set inverted_gains [lindex [dict get $runs inverted] 1]
            foreach tone $frequencies gain $gains tv $by_voltage ti $by_current one $plain_gains other $inverted_gains {
                set half [measure::magnitude [scale [add $one [scale $other -1]] 0.5]]
                set ratio [measure::impedance_ratio $tv $ti]
                puts [format "loop %s at %s: %6.2f MHz |T| %8.3f phase %7.1f deg, half-difference of the runs %.3f of |T|, voltage injection alone |T| %8.3f phase %7.1f deg, |Zota/Ztune| %.2f" \
                    $ring $end [expr {$tone / 1e6}] [measure::magnitude $gain] [measure::phase_deg $gain] \
                    [expr {$half / [measure::magnitude $gain]}] \
                    [measure::magnitude $tv] [measure::phase_deg $tv] [measure::magnitude $ratio]]
            }
            if {[catch {measure::loop_margins $frequencies $by_voltage} alone]} {
                puts "loop $ring at $end: voltage injection alone gives no crossover"
            } else {
                puts [format "loop %s at %s: voltage injection alone would read %.3f MHz, %.1f deg" \
                    $ring $end [expr {[lindex $alone 0] / 1e6}] [lindex $alone 1]]
            }

            lassign [measure::loop_margins $frequencies $gains] ugf margin
            lassign [measure::loop_margins $frequencies $plain_gains] ugf_plain margin_plain
            lassign [measure::loop_margins $frequencies $inverted_gains] ugf_inverted margin_inverted
            puts [format "loop %s at %s: tones as they are %.3f MHz, %.1f deg; inverted %.3f MHz, %.1f deg" \
                $ring $end [expr {$ugf_plain / 1e6}] $margin_plain [expr {$ugf_inverted / 1e6}] $margin_inverted]
            puts [format "loop %s at %s: unity gain %.3f MHz, phase margin %.1f deg (mean of both polarities)" \
                $ring $end [expr {$ugf / 1e6}] $margin]
            measure::figure ugf_mhz [expr {$ugf / 1e6}]
            measure::figure pm_deg $margin
            measure::figure pm_half_diff_deg [expr {($margin_plain - $margin_inverted) / 2.0}]
            measure::figure ugf_half_diff_pct [expr {50.0 * ($ugf_plain - $ugf_inverted) / $ugf}]
        }

        # input pair VDS less Vdsat, the smaller device of each loop, tones as they are
        set inside {}
        foreach row $pair_rows {
            if {[lindex $row 0] >= $start && [lindex $row 0] <= $stop} {
                lappend inside $row
            }
        }
        if {[llength $inside] == 0} {
            error "loop_pair.txt holds nothing between $start and $stop"
        }
        foreach ring {A B} base {1 5} {
            set least ""
            foreach row $inside {
                foreach offset {0 2} {
                    set drain [lindex $row [expr {$base + $offset}]]
                    set saturation [lindex $row [expr {$base + $offset + 1}]]
                    set margin [expr {$drain - $saturation}]
                    if {$least eq "" || $margin < $least} {
                        set least $margin
                    }
                }
            }
            puts [format "loop %s at %s: input pair VDS - Vdsat %.3f V at least" $ring $end $least]
            measure::figure pair_margin_v $least
        }
    }
}
