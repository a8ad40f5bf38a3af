# Over-range flags and recovery
source [file join [file dirname [info script]] measure.tcl]

# Hysteresis of the ring crossings, in volts: above the kickback on a stopped ring's phase, below
# the swing of a starved ring that still runs
set overrange_hysteresis 0.03

# Samples of the codes inside (from, to]: a list of {time valid ovr d adv_a adv_b}
proc phase_samples {rows from to} {
    set samples {}
    foreach row $rows {
        lassign $row time valid overrange code - advance_a advance_b
        set time [expr {$time * 1e-9}]
        if {$time > $from && $time <= $to} {
            lappend samples [list $time $valid $overrange $code $advance_a $advance_b]
        }
    }
    return $samples
}

# The logic's in-range window, {ADV_MIN ADV_MAX} in steps a sample, as rtl/vco_logic.sv sets it
proc logic_window {} {
    set path [file join [file dirname [file normalize [info script]]] .. rtl vco_logic.sv]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {parameter int ADV_MIN = (\d+)} $text -> bottom] || $bottom < 2} {
        error "no ADV_MIN of 2 or more in $path"
    }
    if {![regexp {parameter int ADV_MAX = (\d+)} $text -> top] || $top <= $bottom} {
        error "no ADV_MAX above ADV_MIN in $path"
    }
    return [list $bottom $top]
}

# Period of a ring that advances a given number of steps a 20 ns sample (14 steps a cycle)
proc period_at {steps} {
    return [expr {14.0 / ($steps * 50e6)}]
}

# Edges inside (from, to], each with the time since the edge before it ("" for the first of the
# wave). A crossing within 5 ns of the one before is not an edge: a clock edge's kickback on a
# real edge makes it.
proc edge_gaps {crossings from to} {
    set edges {}
    set previous ""
    foreach time $crossings {
        if {$previous ne "" && $time - $previous < 5e-9} {
            continue
        }
        if {$time > $from && $time <= $to} {
            lappend edges [list $time [expr {$previous eq "" ? "" : $time - $previous}]]
        }
        set previous $time
    }
    return $edges
}

# Edges inside (from, to] that follow the edge before within a period
proc edges_within {crossings from to period} {
    set edges {}
    foreach edge [edge_gaps $crossings $from $to] {
        lassign $edge time gap
        if {$gap ne "" && $gap < $period} {
            lappend edges $time
        }
    }
    return $edges
}

# The edge from which a ring runs with every period shorter than a period to the phase's end, or
# "" where its last period inside (from, to] is longer or it has fewer than two edges there
proc fast_from {crossings from to period} {
    set start ""
    set edges [edge_gaps $crossings $from $to]
    for {set index [expr {[llength $edges] - 1}]} {$index > 0} {incr index -1} {
        if {[lindex $edges $index 1] >= $period} {
            break
        }
        set start [lindex $edges [expr {$index - 1}] 0]
    }
    return $start
}

measure::main overrange {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tplus tminus tmid vdd] plus minus middle supply
    set edges [list $plus [expr {$plus + $middle}] [expr {$plus + $middle + $minus}] [expr {$plus + 2 * $middle + $minus}]]
    lassign $edges t1 t2 t3 stop
    set rows [measure::read_table [file join $folder codes.txt] 9]
    set wave [measure::read_table [file join $folder overrange_wave.txt] 7]
    set times [measure::column $wave 0]
    if {[lindex $times end] < $stop - 1e-9} {
        error [format "the wave ends at %.4f us, the plan at %.4f us" [expr {[lindex $times end] * 1e6}] [expr {$stop * 1e6}]]
    }
    # Crossings with 30 mV of hysteresis. A ring that has stopped rests at its DC point, its phase
    # within about 20 mV of zero, and the samplers' kickback (10 to 16 mV at a clock edge) made
    # plain crossings 15 to 20 ns apart with the clock (run over/or_tt1, 0.42 to 0.70 us), or
    # 4 to 7 ns apart on a crawling ring (run over/conv4_ss_cold at 2.115 us): a ring in range to
    # a plain count. A ring that runs swings about +-VR. The phase below also skips crossings
    # closer than 5 ns, as a clock edge's kickback on a real edge makes.
    set crossings(A) [measure::rising_crossings $times [measure::column $wave 1] 0.0 $overrange_hysteresis]
    set crossings(B) [measure::rising_crossings $times [measure::column $wave 2] 0.0 $overrange_hysteresis]
    set tune(A) [measure::column $wave 3]
    set tune(B) [measure::column $wave 4]
    # A ring in range advances ADV_MIN to ADV_MAX steps a sample. One that advances less than
    # ADV_MIN - 1 steps a sample reads ADV_MIN - 1 at most, whatever the samplers' quantization,
    # and one that advances more than ADV_MAX + 2 reads ADV_MAX + 1 or more: the logic must flag
    # both. A slow ring shows more than 14 / (ADV_MIN - 1) samples between edges, a fast one fewer
    # than 14 / (ADV_MAX + 2).
    lassign [logic_window] bottom top
    set in_range_period [period_at $bottom]
    set crawl_period [period_at [expr {$bottom - 1}]]
    set racing_period [period_at [expr {$top + 2}]]

    # d is the difference of the advances on every valid sample, never held
    set valid 0
    foreach row $rows {
        lassign $row time valid_flag - code - advance_a advance_b
        if {$valid_flag} {
            incr valid
            if {$code != $advance_a - $advance_b} {
                error "d is $code at $time ns, not the advances' difference [expr {$advance_a - $advance_b}]: it is held"
            }
        }
    }
    if {$valid == 0} {
        error "no valid sample"
    }
    puts "valid samples: $valid, d equals A - B on each"

    # over-range phases: the starved ring leaves the range and its TUNE reaches its rail, and every
    # valid sample from two clock periods after the ring's first slow cycle carries ovr
    # The rail is the amplifier's upper output limit, not the supply: TUNE is taken as there when
    # it rises by less than 10 mV over the phase's last 100 ns. Samples before the logic's reset
    # ends are not valid and are counted apart.
    foreach name {+2 -2} ring {B A} from [list 0.0 $t2] to [list $t1 $t3] {
        set before ""
        set last ""
        foreach time $times value $tune($ring) {
            if {$time > $to} {
                break
            }
            if {$time <= $to - 0.1e-6} {
                set before $value
            }
            set last $value
        }
        if {$before eq "" || $last eq ""} {
            error "at $name FS, no TUNE $ring in the wave"
        }
        if {$last - $before >= 0.01} {
            error [format "at %s FS, TUNE %s still rises by %.1f mV in the last 100 ns, to %.3f V: the phase is too short" \
                $name $ring [expr {($last - $before) * 1e3}] $last]
        }
        # The phase is out of range once the starved ring, slowing with its TUNE at the rail, has
        # gone a slow period without an edge, or once the other ring runs faster than the window's
        # top, whichever comes first and lasts to the phase's end.
        set other [expr {$ring eq "A" ? "B" : "A"}]
        set edges [edges_within $crossings($ring) $from $to $crawl_period]
        set slow [expr {([llength $edges] ? [lindex $edges end] : $from) + $crawl_period}]
        set racing [fast_from $crossings($other) $from $to $racing_period]
        set reasons {}
        if {$slow <= $to - 0.1e-6} {
            lappend reasons [format "ring %s below %.2f MHz from %.3f us" $ring [expr {1e-6 / $crawl_period}] [expr {$slow * 1e6}]]
        }
        if {$racing ne "" && $racing <= $to - 0.1e-6} {
            lappend reasons [format "ring %s above %.1f MHz from %.3f us" $other [expr {1e-6 / $racing_period}] [expr {$racing * 1e6}]]
        }
        if {[llength $reasons] == 0} {
            error [format "at %s FS, ring %s still runs in range in the last 100 ns of the phase (edge at %.3f us) and ring %s runs no faster than the window's top" \
                $name $ring [expr {($slow - $crawl_period) * 1e6}] $other]
        }
        set leaves [expr {$racing ne "" && $racing < $slow ? $racing : $slow}]
        # The first phase begins at power-up, where both rings are still stopped: a stopped ring's
        # phase rests near its trip point, its sampled position is not an advance, and start-up is
        # the start-up bench's row. So the phase is judged from the running ring's first cycle in
        # range (at once in the -2 FS phase, whose running ring has run all along).
        set started [lindex [edges_within $crossings($other) $from $to $in_range_period] 0]
        if {$started eq ""} {
            error "at $name FS, ring $other never runs in range"
        }
        # The check starts two clock periods later, since a sample judges the advance over the
        # 20 ns before it.
        set out [expr {max($leaves, $started)}]
        set flagged 0
        set invalid 0
        foreach sample [phase_samples $rows [expr {$out + 40e-9}] $to] {
            lassign $sample time valid_flag overrange
            if {!$valid_flag} {
                incr invalid
                continue
            }
            if {!$overrange} {
                error [format "at %s FS, the sample at %.1f ns is out of range and carries no ovr" $name [expr {$time * 1e9}]]
            }
            incr flagged
        }
        if {$flagged < 4} {
            error "at $name FS, $flagged valid samples after ring $ring left the range, need 4 or more"
        }
        puts [format "%s FS: %s, ring %s in range from %.3f us, TUNE %s at its %.3f V rail, ovr on all %d valid samples after (%d not valid)" \
            $name [join $reasons ", "] $other [expr {$started * 1e6}] $ring $last $flagged $invalid]
    }

    # recovery at mid-scale
    # A single code carries up to 2 LSB of quantization, 1 LSB from each ring, so the code is
    # judged as a mean of 4 cycles, whose quantization stays under 0.5 LSB. Sample k is back when
    # the means of samples k..k+3 and of every later 4 cycles of the phase lie within 1 LSB of the
    # phase's final mean (its last 8 samples), and k must come before those 8.
    foreach name {+2 -2} from [list $t1 $t3] to [list $t2 $stop] {
        # both rings run at the end of the phase
        foreach ring {A B} {
            if {[catch {measure::window_frequency $crossings($ring) [expr {$to - 0.16e-6}] $to} frequency]} {
                error "after $name FS, ring $ring is stopped at the end: $frequency"
            }
            set running($ring) $frequency
        }
        puts [format "after %s FS: rings at %.2f and %.2f MHz at the end" $name [expr {$running(A) / 1e6}] [expr {$running(B) / 1e6}]]

        set samples [phase_samples $rows $from $to]
        set codes {}
        foreach sample $samples {
            lassign $sample time valid_flag overrange code
            if {!$valid_flag} {
                error [format "after %s FS, the sample at %.1f ns is not valid" $name [expr {$time * 1e9}]]
            }
            lappend codes $code
        }
        set count [llength $codes]
        if {$count < 20} {
            error "after $name FS, $count samples at mid-scale, need 20 or more"
        }
        foreach sample [lrange $samples end-7 end] {
            if {[lindex $sample 2]} {
                error [format "after %s FS, ovr is still raised at %.1f ns" $name [expr {[lindex $sample 0] * 1e9}]]
            }
        }
        set final [measure::mean [lrange $codes end-7 end]]
        set back ""
        for {set index [expr {$count - 4}]} {$index >= 0} {incr index -1} {
            set mean [measure::mean [lrange $codes $index [expr {$index + 3}]]]
            if {abs($mean - $final) > 1.0} {
                break
            }
            set back [expr {$index + 1}]
        }
        if {$back eq "" || $back > $count - 8} {
            set seen [expr {$back eq "" ? "never" : "only after $back cycles"}]
            error "after $name FS, the code is not back within 1 LSB of its final mean [format %+.3f $final] before the final 8 samples ($seen of $count)"
        }

        puts [format "after %s FS: back within 1 LSB of %+.3f after %d cycles" $name $final $back]
        measure::figure recover_cycles $back
    }
}
