# Round-trip counter settling
source [file join [file dirname [info script]] measure.tcl]

namespace eval counter {}

# Crossings of zero either way, in time order
proc counter::crossings {times values} {
    set negated {}
    foreach value $values {
        lappend negated [expr {-$value}]
    }
    return [lsort -real [concat [measure::rising_crossings $times $values 0.0] \
        [measure::rising_crossings $times $negated 0.0]]]
}

# Longest delay from a clock edge to the last bit change before the next edge, and shortest
# delay to the first change, in ring steps
# Each delay is counted in steps of its own cycle (14 steps from the edge to the next), so a ring
# still changing frequency is judged cycle by cycle. Bit 0 changes on every edge, so an edge
# without a change of bit 0 is a missed count.
proc counter::settle {edges first_bit all_bits from to} {
    set worst ""
    set first ""
    for {set index 0} {$index < [llength $edges] - 1} {incr index} {
        set edge [lindex $edges $index]
        set next [lindex $edges [expr {$index + 1}]]
        if {$edge < $from || $edge > $to} {
            continue
        }
        set toggles 0
        foreach time $first_bit {
            if {$time > $edge && $time < $next} {
                incr toggles
            }
        }
        if {$toggles != 1} {
            error [format "bit 0 changed %d times between the edges at %.4f and %.4f ns" $toggles [expr {$edge * 1e9}] [expr {$next * 1e9}]]
        }
        foreach time $all_bits {
            if {$time > $edge && $time < $next} {
                set delay [expr {14.0 * ($time - $edge) / ($next - $edge)}]
                if {$worst eq "" || $delay > $worst} {
                    set worst $delay
                }
                if {$first eq "" || $delay < $first} {
                    set first $delay
                }
            }
        }
    }
    if {$worst eq ""} {
        error [format "no whole ring cycle between %.4f and %.4f ns" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    return [list $worst $first]
}

measure::main counter {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tstart tdwell tmeas nlevels read_c_from read_d_from] \
        start dwell window levels read_c read_d
    set rows [measure::read_table [file join $folder counter_wave.txt] 11]
    set times [measure::column $rows 0]

    # margins in ring steps, 14 steps a cycle, D counted from the fall at step 7
    set margins {}
    set levels_seen [dict create]
    foreach ring {A B} first_column {1 6} {
        set phase [measure::column $rows $first_column]
        set negated {}
        foreach value $phase {
            lappend negated [expr {-$value}]
        }
        set rises [measure::rising_crossings $times $phase 0.0]
        set falls [measure::rising_crossings $times $negated 0.0]
        set c0 [counter::crossings $times [measure::column $rows [expr {$first_column + 1}]]]
        set c1 [counter::crossings $times [measure::column $rows [expr {$first_column + 2}]]]
        set d0 [counter::crossings $times [measure::column $rows [expr {$first_column + 3}]]]
        set d1 [counter::crossings $times [measure::column $rows [expr {$first_column + 4}]]]
        # ring B at the last level lies below the span, where it may stop: it is not judged there
        set frequencies {}
        set judged [expr {$ring eq "A" ? int($levels) : int($levels) - 1}]
        for {set level 0} {$level < $judged} {incr level} {
            set stop [expr {$start + $level * $dwell}]
            set from [expr {$stop - $window}]
            set frequency [measure::window_frequency $rises $from $stop 4]
            lassign [counter::settle $rises $c0 [concat $c0 $c1] $from $stop] settle_c first_c
            lassign [counter::settle $falls $d0 [concat $d0 $d1] $from $stop] settle_d first_d
            set margin_c [expr {$read_c - $settle_c}]
            set margin_d [expr {$read_d - 7.0 - $settle_d}]
            # each window is 7 steps long and must also close before the next change begins
            set late_c [expr {14.0 + $first_c - $read_c - 7.0}]
            set late_d [expr {21.0 + $first_d - $read_d - 7.0}]
            puts [format "ring %s, level %d: %.2f MHz, C settles in %.2f steps (margin %.2f), D in %.2f steps (margin %.2f)" \
                $ring $level [expr {$frequency / 1e6}] $settle_c $margin_c $settle_d $margin_d]
            puts [format "ring %s, level %d: C first changes at %.2f steps (margin %.2f), D at %.2f steps (margin %.2f)" \
                $ring $level $first_c $late_c $first_d $late_d]
            lappend margins $margin_c $margin_d $late_c $late_d
            lappend frequencies $frequency
        }
        dict set levels_seen $ring $frequencies
    }

    # ring A at the last level against ring B at -FS, its top, settled since start-up
    set top [expr {[lindex [dict get $levels_seen A] end] / [lindex [dict get $levels_seen B] 0]}]
    puts [format "ring A at the last level runs %.3f times the top of the span" $top]
    measure::figure margin_steps [tcl::mathfunc::min {*}$margins]
    measure::figure top_ratio $top
}
