# Loop gain from Fourier sums
source [file join [file dirname [info script]] measure.tcl]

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

# Gain at each tone: -numerator / denominator, or +numerator / denominator
proc tone_gains {times numerator denominator tones start stop sign} {
    set gains {}
    foreach tone $tones {
        lassign [measure::fourier $times $numerator $tone $start $stop] re im
        set reference [measure::fourier $times $denominator $tone $start $stop]
        lappend gains [measure::divide [list [expr {$sign * $re}] [expr {$sign * $im}]] $reference]
    }
    return $gains
}

# Current-injection gain carried to a voltage tone from its neighbours
proc carried_gain {current_tones current_gains frequency} {
    for {set index 1} {$index < [llength $current_tones]} {incr index} {
        set f0 [lindex $current_tones [expr {$index - 1}]]
        set f1 [lindex $current_tones $index]
        if {$f0 <= $frequency && $frequency <= $f1} {
            return [measure::interpolate_phasor $f0 [lindex $current_gains [expr {$index - 1}]] \
                $f1 [lindex $current_gains $index] $frequency]
        }
    }
    error "voltage tone $frequency Hz lies outside the current tones"
}

measure::main loop {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tfirst tswitch tmeas] first switch window
    set voltage_tones [tones_of $params vtone]
    set current_tones [tones_of $params itone]
    set rows [measure::read_table [file join $folder loop_wave.txt] 9]
    set pair_rows [measure::read_table [file join $folder loop_pair.txt] 9]

    # T at each voltage tone, loop A and B, +FS then -FS
    foreach end {+FS -FS} phase {0 1} {
        set start [expr {$first + $phase * ($window + $switch)}]
        set stop [expr {$start + $window}]
        set inside [measure::window_rows $rows $start $stop]
        set times [measure::column $inside 0]
        foreach ring {A B} base {1 5} {
            set driver [measure::column $inside $base]
            set load [measure::column $inside [expr {$base + 1}]]
            set into_driver [measure::column $inside [expr {$base + 2}]]
            set into_load [measure::column $inside [expr {$base + 3}]]
            set voltage_gains [tone_gains $times $driver $load $voltage_tones $start $stop -1]
            set current_gains [tone_gains $times $into_driver $into_load $current_tones $start $stop 1]
            set gains {}
            foreach tone $voltage_tones voltage_gain $voltage_gains {
                set current_gain [carried_gain $current_tones $current_gains $tone]
                set gain [measure::combine_injections $voltage_gain $current_gain]
                lappend gains $gain
                set ratio [measure::impedance_ratio $voltage_gain $current_gain]
                puts [format "loop %s at %s: %6.2f MHz |T| %8.3f phase %7.1f deg, voltage injection alone |T| %8.3f phase %7.1f deg, |Zota/Ztune| %.2f" \
                    $ring $end [expr {$tone / 1e6}] [measure::magnitude $gain] [measure::phase_deg $gain] \
                    [measure::magnitude $voltage_gain] [measure::phase_deg $voltage_gain] [measure::magnitude $ratio]]
            }
            if {[catch {measure::loop_margins $voltage_tones $voltage_gains} alone]} {
                puts "loop $ring at $end: voltage injection alone gives no crossover"
            } else {
                puts [format "loop %s at %s: voltage injection alone would read %.3f MHz, %.1f deg" \
                    $ring $end [expr {[lindex $alone 0] / 1e6}] [lindex $alone 1]]
            }
            lassign [measure::loop_margins $voltage_tones $gains] ugf margin
            puts [format "loop %s at %s: unity gain %.3f MHz, phase margin %.1f deg" $ring $end [expr {$ugf / 1e6}] $margin]
            measure::figure ugf_mhz [expr {$ugf / 1e6}]
            measure::figure pm_deg $margin
        }

        # input pair VDS less Vdsat, the smaller device of each loop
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
