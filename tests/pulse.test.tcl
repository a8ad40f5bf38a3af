# Pulse-energy measurement tests
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# Run the post script on a folder: {exit output}
proc post {folder} {
    return [post_script pulse_post.tcl $folder]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# The deck's plan, as in benches/pulse.sp
set plan {tstart 0.7e-6 tlevel 0.32e-6 tmeasdc 0.2e-6 tlast 0.57e-6 tmeaslast 0.45e-6 tbase 0.65e-6
    tpre 0.5e-6 tperiod 0.4e-6 trise 5e-9 tfall 200e-9 tedge 2e-9 vfs 0.25 h1 0.2 h2 0.6 h3 1.0}

# Input at a time, written out again from the deck's PWL
proc input_at {time} {
    global plan
    dict with plan {
        set base [expr {-$vfs}]
        set levels [list 0.5 $h1 $h2 $h3]
        set dwells [list $tlevel $tlevel $tlast]
        set from $tstart
        for {set level 1} {$level <= 3} {incr level} {
            set dwell [lindex $dwells [expr {$level - 1}]]
            if {$time > $from && $time <= $from + $dwell} {
                set share [expr {min(1.0, ($time - $from) / $tedge)}]
                set height [expr {[lindex $levels [expr {$level - 1}]] + $share * ([lindex $levels $level] - [lindex $levels [expr {$level - 1}]])}]
                return [list [expr {$base + 2 * $vfs * $height}] -1]
            }
            set from [expr {$from + $dwell}]
        }
        if {$time <= $tstart} {
            return [list [expr {$base + $vfs}] -1]
        }
        if {$time > $from && $time <= $from + $tedge} {
            return [list [expr {$base + 2 * $vfs * $h3 * (1 - ($time - $from) / $tedge)}] -1]
        }
        for {set pulse 0} {$pulse < 3} {incr pulse} {
            set at [expr {$tstart + 2 * $tlevel + $tlast + $tbase + $pulse * $tperiod}]
            set elapsed [expr {$time - $at}]
            set height [lindex $levels [expr {$pulse + 1}]]
            if {$elapsed > 0 && $elapsed <= $trise} {
                return [list [expr {$base + 2 * $vfs * $height * $elapsed / $trise}] $pulse]
            } elseif {$elapsed > $trise && $elapsed < $trise + $tfall} {
                return [list [expr {$base + 2 * $vfs * $height * (1 - ($elapsed - $trise) / $tfall)}] $pulse]
            }
        }
        return [list $base -1]
    }
}

# Ring waves: frequency = transfer(x); inside pulse k the excess is kept by 1 - loss(k). The edges
# carry a four-cycle pattern of 0.02 cycle, as the round-trip counter gives them.
proc ring_folder {folder transfer_a transfer_b losses {stop 3.76e-6}} {
    global plan
    file mkdir $folder
    set text ".param"
    dict for {name value} $plan { append text " $name=$value" }
    write [file join $folder run.sp] "$text\n"
    set base_a [apply $transfer_a -0.25]
    set base_b [apply $transfer_b -0.25]
    set phase_a 0.0
    set phase_b 0.0
    set step 0.05e-9
    set handle [open [file join $folder pulse_wave.txt] w]
    puts $handle "time ring_a ring_b"
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set pi2 [expr {2 * acos(-1)}]
        set shown_a [expr {$phase_a + 0.02 * sin($pi2 * $phase_a / 4)}]
        set shown_b [expr {$phase_b + 0.02 * sin($pi2 * $phase_b / 4)}]
        puts $handle [format "%.6e %.6f %.6f" $time [expr {sin($pi2 * $shown_a)}] [expr {sin($pi2 * $shown_b)}]]
        lassign [input_at [expr {$time + 0.5 * $step}]] input pulse
        set kept [expr {$pulse < 0 ? 1.0 : 1.0 - [lindex $losses $pulse]}]
        set fa [expr {$base_a + $kept * ([apply $transfer_a $input] - $base_a)}]
        set fb [expr {$base_b + $kept * ([apply $transfer_b $input] - $base_b)}]
        set phase_a [expr {$phase_a + $fa * $step}]
        set phase_b [expr {$phase_b + $fb * $step}]
    }
    close $handle
}

set straight_a {{x} {expr {70e6 + 160e6 * $x}}}
set straight_b {{x} {expr {70e6 - 160e6 * $x}}}
set bent_a {{x} {expr {70e6 + 160e6 * $x + 60e6 * $x * $x + 200e6 * $x * $x * $x}}}
set bent_b {{x} {expr {70e6 - 150e6 * $x + 40e6 * $x * $x}}}

# With losses L, after the line through no pulse and the largest: h / h3 (L3 - L) / (1 - L3)
proc want_deviation {heights losses} {
    set worst 0.0
    foreach height $heights loss $losses {
        set deviation [expr {100.0 * $height / [lindex $heights end] * ([lindex $losses end] - $loss) / (1 - [lindex $losses end])}]
        set worst [expr {max($worst, abs($deviation))}]
    }
    return $worst
}

check bent_transfer_without_loss_reads_zero {
    set folder [file join $scratch bent]
    ring_folder $folder $bent_a $bent_b {0 0 0}
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    near [figure $output energy_nl_pct] 0 0.01 "energy_nl_pct"
    if {![regexp {pulse of 1.00 of the range: A-B (\S+) cycles} $output -> cycles]} { error "no largest pulse: $output" }
    # A - B over the full pulse: 2 x 0.5 V x 160 MHz/V x 102.5 ns, plus the bends
    if {$cycles < 15 || $cycles > 20} { error "largest pulse $cycles cycles" }
}
check growing_loss_worst_at_the_middle_pulse {
    set folder [file join $scratch middle]
    set losses {0.01 0.03 0.055}
    ring_folder $folder $straight_a $straight_b $losses
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    near [figure $output energy_nl_pct] [want_deviation {0.2 0.6 1.0} $losses] 0.02 "energy_nl_pct"
}
check loss_worst_at_the_smallest_pulse {
    set folder [file join $scratch smallest]
    set losses {0.0 0.05 0.055}
    ring_folder $folder $straight_a $straight_b $losses
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    near [figure $output energy_nl_pct] [want_deviation {0.2 0.6 1.0} $losses] 0.02 "energy_nl_pct"
}
check slow_ring_without_whole_groups {
    # ring A at 14 MHz at -FS: its windows end part way through a group of four
    set folder [file join $scratch slow]
    set losses {0.01 0.03 0.055}
    ring_folder $folder {{x} {expr {60e6 + 184e6 * $x}}} $straight_b $losses
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    near [figure $output energy_nl_pct] [want_deviation {0.2 0.6 1.0} $losses] 0.02 "energy_nl_pct"
}
check slow_ring_at_full_scale {
    # ring B at 12 MHz at +FS, as at ss_cold: the last level's 450 ns hold five cycles
    set folder [file join $scratch slow_top]
    set losses {0.01 0.03 0.055}
    ring_folder $folder $straight_a {{x} {expr {60e6 - 192e6 * $x}}} $losses
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    near [figure $output energy_nl_pct] [want_deviation {0.2 0.6 1.0} $losses] 0.02 "energy_nl_pct"
}
check refuses_last_level_of_fewer_than_four_cycles {
    # ring B at 7 MHz at +FS: 450 ns hold three cycles
    set folder [file join $scratch too_slow_top]
    ring_folder $folder $straight_a {{x} {expr {60e6 - 212e6 * $x}}} {0 0 0}
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*fewer than four*" $output]} { error "exit $status: $output" }
}
check refuses_baseline_of_fewer_than_four_cycles {
    # ring A at 7 MHz at -FS: 500 ns hold three cycles
    set folder [file join $scratch too_slow]
    ring_folder $folder {{x} {expr {60e6 + 212e6 * $x}}} $straight_b {0 0 0}
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*fewer than four*" $output]} { error "exit $status: $output" }
}
check refuses_missing_wave {
    set folder [file join $scratch missing]
    file mkdir $folder
    file copy -force [file join $scratch bent run.sp] $folder
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*cannot read*" $output]} { error "exit $status: $output" }
}
check refuses_garbled_wave {
    set folder [file join $scratch garbled]
    file mkdir $folder
    file copy -force [file join $scratch bent run.sp] $folder
    write [file join $folder pulse_wave.txt] "time ring_a ring_b\n0 0.1 0.2\n1e-9 0.3 nan\n"
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*not a number*" $output]} { error "exit $status: $output" }
}
check refuses_run_that_stops_early {
    set folder [file join $scratch early]
    ring_folder $folder $straight_a $straight_b {0 0 0} 3.5e-6
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*before the last pulse*" $output]} { error "exit $status: $output" }
}
check refuses_deck_without_heights {
    set folder [file join $scratch heights]
    file mkdir $folder
    file copy -force [file join $scratch bent pulse_wave.txt] $folder
    write [file join $folder run.sp] ".param tstart=0.7u tlevel=0.32u tmeasdc=0.2u tlast=0.57u tmeaslast=0.45u tbase=0.65u tpre=0.5u tperiod=0.4u trise=5n tfall=200n tedge=2n vfs=0.25\n"
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*no .param h1*" $output]} { error "exit $status: $output" }
}

finish pulse
