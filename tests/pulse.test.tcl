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
set plan {tmid 0.3e-6 tup 0.7e-6 tmeasup 0.15e-6 ttop 0.38e-6 tmeastop 0.26e-6 tlow 0.25e-6 tmeaslow 0.13e-6
    tbase 0.45e-6 tpre 0.33e-6 tperiod 0.35e-6 trise 5e-9 tfall 200e-9 tsettle 40e-9 tedge 2e-9
    vfs 0.25 h1 0.2 h2 0.6 h3 1.0}

# Input at a time, written out again from the deck's PWL: {volts pulse}, pulse -1 outside pulses
proc input_at {time} {
    global plan
    dict with plan {
        set base [expr {-$vfs}]
        set range [expr {2 * $vfs}]
        set levels [list $h2 $h3 $h1]
        set level_edges [list $tup [expr {$tup + $ttop}] [expr {$tup + $ttop + $tlow}]]
        set share 0.5
        set previous 0.5
        foreach edge [concat [list $tmid] $level_edges] next [list $h2 $h3 $h1 0.0] {
            if {$time > $edge} {
                set share [expr {$previous + min(1.0, ($time - $edge) / $tedge) * ($next - $previous)}]
            }
            set previous $next
        }
        set first [expr {$tup + $ttop + $tlow + $tbase}]
        foreach height [list $h1 $h2 $h3] pulse {0 1 2} {
            set elapsed [expr {$time - $first - $pulse * $tperiod}]
            if {$elapsed > 0 && $elapsed <= $trise} {
                return [list [expr {$base + $range * $height * $elapsed / $trise}] $pulse]
            } elseif {$elapsed > $trise && $elapsed < $trise + $tfall} {
                return [list [expr {$base + $range * $height * (1 - ($elapsed - $trise) / $tfall)}] $pulse]
            }
        }
        return [list [expr {$base + $range * $share}] -1]
    }
}

# A run folder from ring transfers, frequency = transfer(x)
# Inside pulse k each ring keeps 1 - loss(k) of its excess over -FS. The ring waves carry a
# four-cycle pattern of 0.02 cycle, as the round-trip counter gives them; the samplers read the
# same phase in fourteenths of a cycle at each clock edge (5 ns + 20 ns k), and codes.txt carries
# each advance two edges later, as the logic writes it. faults: {ring time steps} added to a ring's
# advance at the line of that time, flags: times of lines that carry ovr. vr: procs of time for
# the rings' supplies.
proc run_folder {folder transfer_a transfer_b losses args} {
    global plan
    set options [dict merge {stop 2.83e-6 codes_stop 2.83e-6 faults {} flags {}
        vr_a {{t} {expr {$t < 0.3e-6 ? 0.1 : 0.52}}} vr_b {{t} {expr {$t < 0.3e-6 ? 0.1 : 0.50}}}
        trip 0.37} $args]
    file mkdir $folder
    set text ".param"
    dict for {name value} $plan { append text " $name=$value" }
    write [file join $folder run.sp] "$text\n.param treset=201n\n"

    set base_a [apply $transfer_a -0.25]
    set base_b [apply $transfer_b -0.25]
    set phase_a 0.0
    set phase_b 0.0
    set step 0.1e-9
    set pi2 [expr {2 * acos(-1)}]
    set wave [open [file join $folder pulse_wave.txt] w]
    puts $wave "time ring_a ring_b vr_a vr_b"
    set last [expr {max([dict get $options stop], [dict get $options codes_stop])}]
    set count [expr {int(round($last / $step))}]
    # phases every 5 ns, for the samplers
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set shown_a [expr {$phase_a + 0.02 * sin($pi2 * $phase_a / 4)}]
        set shown_b [expr {$phase_b + 0.02 * sin($pi2 * $phase_b / 4)}]
        if {$index % 50 == 0} {
            set phases([expr {$index / 50}]) [list $shown_a $shown_b]
        }
        if {$time <= [dict get $options stop] + 1e-12} {
            puts $wave [format "%.6e %.6f %.6f %.5f %.5f" $time [expr {sin($pi2 * $shown_a)}] \
                [expr {sin($pi2 * $shown_b)}] [apply [dict get $options vr_a] $time] [apply [dict get $options vr_b] $time]]
        }
        lassign [input_at [expr {$time + 0.5 * $step}]] input pulse
        set kept [expr {$pulse < 0 ? 1.0 : 1.0 - [lindex $losses $pulse]}]
        set phase_a [expr {$phase_a + ($base_a + $kept * ([apply $transfer_a $input] - $base_a)) * $step}]
        set phase_b [expr {$phase_b + ($base_b + $kept * ([apply $transfer_b $input] - $base_b)) * $step}]
    }
    close $wave

    # the logic's lines at each rising clock edge
    set codes [open [file join $folder codes.txt] w]
    puts $codes "# time_ns valid ovr d s adv_a adv_b pos_a pos_b"
    for {set edge 0} {5e-9 + 20e-9 * $edge <= [dict get $options codes_stop] + 1e-12} {incr edge} {
        set time [expr {5e-9 + 20e-9 * $edge}]
        set time_ns [expr {5 + 20 * $edge}]
        if {$time < 260e-9} {
            puts $codes "$time_ns 0 0 0 0 0 0 0 0"
            continue
        }
        set now [expr {(5 + 20 * ($edge - 2)) / 5}]
        set before [expr {(5 + 20 * ($edge - 3)) / 5}]
        set advances {}
        set positions {}
        foreach ring {0 1} {
            set position [expr {int(floor(14 * [lindex $phases($now) $ring]))}]
            set previous [expr {int(floor(14 * [lindex $phases($before) $ring]))}]
            lappend advances [expr {$position - $previous}]
            lappend positions [expr {$position % 56}]
        }
        lassign $advances advance_a advance_b
        foreach fault [dict get $options faults] {
            lassign $fault ring at steps
            if {abs($time - $at) < 1e-12} {
                if {$ring eq "A"} { incr advance_a $steps } else { incr advance_b $steps }
            }
        }
        set overrange 0
        foreach at [dict get $options flags] {
            if {abs($time - $at) < 1e-12} { set overrange 1 }
        }
        puts $codes "$time_ns 1 $overrange [expr {$advance_a - $advance_b}] [expr {$advance_a + $advance_b}] $advance_a $advance_b [join $positions { }]"
    }
    close $codes

    # the detector probe's sweep
    set sweep [open [file join $folder detector_sweep.txt] w]
    puts $sweep "v-sweep probe_vr probe_detect probe_supply"
    for {set index 0} {$index <= 700} {incr index} {
        set vr [expr {0.1 + 0.001 * $index}]
        puts $sweep [format "%.4f %.4f %.6f 1.2" $vr $vr [expr {1.2 / (1 + exp(($vr - [dict get $options trip]) / 0.005))}]]
    }
    close $sweep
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

# times of the logic's lines whose advance lies inside pulse k's window (at + 60 ns to at + 240 ns)
proc pulse_line {pulse offset} {
    global plan
    dict with plan {
        set at [expr {$tup + $ttop + $tlow + $tbase + $pulse * $tperiod}]
    }
    set edge [expr {int(ceil(($at + $offset + 40e-9 - 5e-9) / 20e-9))}]
    return [expr {5e-9 + 20e-9 * $edge}]
}

check bent_transfer_without_loss_reads_zero {
    set folder [file join $scratch bent]
    run_folder $folder $bent_a $bent_b {0 0 0}
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    # the bench's resolution: five samples a side, the counter's pattern over 105 ns flats
    near [figure $output energy_nl_pct] 0 0.25 "energy_nl_pct"
    if {[figure $output sum_mismatch_steps] >= 2} { error "mismatch [figure $output sum_mismatch_steps]: $output" }
    near [figure $output ovr_in_pulse] 0 0 "ovr_in_pulse"
    foreach pulse {1 2 3} {
        near [figure $output summed_d_$pulse] [figure $output edge_steps_$pulse] 2 "pulse $pulse's summed d against its edges"
    }
    near [figure $output edges_nl_pct] 0 0.2 "edges_nl_pct"
    # A - B over the full pulse, in steps: 14 x 2 x 0.5 V x 160 MHz/V x 102.5 ns = 230, plus the bends
    if {![regexp {d pulse of 1.00 of the range: (\S+) steps} $output -> steps]} { error "no largest pulse: $output" }
    if {$steps < 200 || $steps > 280} { error "largest pulse $steps steps" }
}
check growing_loss_worst_at_the_middle_pulse {
    set folder [file join $scratch middle]
    set losses {0.01 0.03 0.055}
    run_folder $folder $straight_a $straight_b $losses
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    near [figure $output energy_nl_pct] [want_deviation {0.2 0.6 1.0} $losses] 0.15 "energy_nl_pct"
    near [figure $output edges_nl_pct] [want_deviation {0.2 0.6 1.0} $losses] 0.15 "edges_nl_pct"
}
check loss_worst_at_the_smallest_pulse {
    set folder [file join $scratch smallest]
    set losses {0.0 0.05 0.055}
    run_folder $folder $straight_a $straight_b $losses
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    near [figure $output energy_nl_pct] [want_deviation {0.2 0.6 1.0} $losses] 0.15 "energy_nl_pct"
}
check slow_ring_at_the_ends {
    # ring A at 14 MHz at -FS and ring B at 12 MHz at +FS, as at ss_cold: 4 and 3.4 steps a sample.
    # A flat of 105 ns holds under half of ring A's four-cycle pattern (286 ns), whose 0.02 cycle
    # then moves each pulse's reading by up to 0.5 step: the bench resolves about 0.5% here.
    set folder [file join $scratch slow]
    set losses {0.01 0.03 0.055}
    run_folder $folder {{x} {expr {60e6 + 184e6 * $x}}} {{x} {expr {60e6 - 192e6 * $x}}} $losses
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    near [figure $output energy_nl_pct] [want_deviation {0.2 0.6 1.0} $losses] 0.5 "energy_nl_pct"
    if {[figure $output sum_mismatch_steps] >= 2} { error "mismatch [figure $output sum_mismatch_steps]: $output" }
}
check lost_cycle_in_the_logic_shows_as_mismatch {
    # one advance of ring A short by 14 steps in pulse 1, one of ring B 7 long in pulse 3, and the
    # other way round: the larger is printed either way
    foreach first {-14 -7} last {7 14} name {early late} {
        set folder [file join $scratch lost_$name]
        run_folder $folder $straight_a $straight_b {0 0 0} faults [list \
            [list A [pulse_line 0 50e-9] $first] [list B [pulse_line 2 50e-9] $last]]
        lassign [post $folder] status output
        if {$status} { error "exit $status: $output" }
        near [figure $output sum_mismatch_steps] 14 2 "sum_mismatch_steps ($name)"
    }
}
check ovr_counted_inside_pulses_only {
    set flags [list [pulse_line 1 20e-9] [pulse_line 1 100e-9] 1.0e-6]
    set folder [file join $scratch ovr]
    run_folder $folder $straight_a $straight_b {0 0 0} flags $flags
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    near [figure $output ovr_in_pulse] 2 0 "ovr_in_pulse"
}
check detector_margin_from_the_lower_ring {
    # ring A dips to 0.47 V in the largest pulse, ring B sits at 0.50 V: 0.10 V over a 0.37 V trip;
    # then ring B dips to 0.45 V: 0.08 V. Both start below the trip, before the first window.
    set dip {{t} {expr {$t < 0.3e-6 ? 0.1 : ($t > 2.53e-6 && $t < 2.58e-6 ? 0.47 : 0.52)}}}
    set deep {{t} {expr {$t < 0.3e-6 ? 0.1 : ($t > 1.88e-6 && $t < 1.9e-6 ? 0.45 : 0.50)}}}
    set folder [file join $scratch dip_a]
    run_folder $folder $straight_a $straight_b {0 0 0} vr_a $dip
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    near [figure $output detector_margin_v] 0.10 0.002 "detector_margin_v, ring A low"
    set folder [file join $scratch dip_b]
    run_folder $folder $straight_a $straight_b {0 0 0} vr_a $dip vr_b $deep trip 0.40
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    near [figure $output detector_margin_v] 0.05 0.002 "detector_margin_v, ring B low"
}
check refuses_missing_codes {
    set folder [file join $scratch no_codes]
    file mkdir $folder
    foreach name {run.sp pulse_wave.txt detector_sweep.txt} {
        file copy -force [file join $scratch bent $name] $folder
    }
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*cannot read*codes.txt*" $output]} { error "exit $status: $output" }
}
check refuses_missing_sweep {
    set folder [file join $scratch no_sweep]
    file mkdir $folder
    foreach name {run.sp pulse_wave.txt codes.txt} {
        file copy -force [file join $scratch bent $name] $folder
    }
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*cannot read*detector_sweep.txt*" $output]} { error "exit $status: $output" }
}
check refuses_detector_that_never_trips {
    set folder [file join $scratch no_trip]
    run_folder $folder $straight_a $straight_b {0 0 0} trip 0.9
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*never falls*" $output]} { error "exit $status: $output" }
}
check refuses_garbled_sweep {
    set folder [file join $scratch garbled_sweep]
    file mkdir $folder
    foreach name {run.sp pulse_wave.txt codes.txt} {
        file copy -force [file join $scratch bent $name] $folder
    }
    write [file join $folder detector_sweep.txt] "v-sweep probe_vr probe_detect probe_supply\n0.1 0.1 1.2 1.2\n0.2 0.2 nan 1.2\n"
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*not a number*" $output]} { error "exit $status: $output" }
}
check refuses_detector_that_rises_with_vr {
    set folder [file join $scratch rising_sweep]
    file mkdir $folder
    foreach name {run.sp pulse_wave.txt codes.txt} {
        file copy -force [file join $scratch bent $name] $folder
    }
    write [file join $folder detector_sweep.txt] "v-sweep probe_vr probe_detect probe_supply\n0.1 0.1 0.0 1.2\n0.2 0.2 1.2 1.2\n0.3 0.3 1.2 1.2\n"
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*rises with VR*" $output]} { error "exit $status: $output" }
}
check refuses_garbled_codes {
    set folder [file join $scratch garbled]
    file mkdir $folder
    foreach name {run.sp pulse_wave.txt detector_sweep.txt} {
        file copy -force [file join $scratch bent $name] $folder
    }
    write [file join $folder codes.txt] "# time_ns valid ovr d s adv_a adv_b pos_a pos_b\n5 0 0 0 0 0 0 0 0\n25 1 0 x 0 0 0 0 0\n"
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*not a number*" $output]} { error "exit $status: $output" }
}
check refuses_d_that_is_not_the_difference {
    set folder [file join $scratch held]
    file mkdir $folder
    foreach name {run.sp pulse_wave.txt detector_sweep.txt} {
        file copy -force [file join $scratch bent $name] $folder
    }
    write [file join $folder codes.txt] "# time_ns valid ovr d s adv_a adv_b pos_a pos_b\n5 0 0 0 0 0 0 0 0\n25 0 0 0 0 0 0 0 0\n45 1 0 3 0 9 5 1 2\n"
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*not A - B*" $output]} { error "exit $status: $output" }
}
check refuses_codes_that_stop_early {
    set folder [file join $scratch codes_early]
    run_folder $folder $straight_a $straight_b {0 0 0} codes_stop 2.6e-6
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*before the last pulse*" $output]} { error "exit $status: $output" }
}
check refuses_wave_that_stops_early {
    set folder [file join $scratch wave_early]
    run_folder $folder $straight_a $straight_b {0 0 0} stop 2.73e-6 codes_stop 2.83e-6
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*wave ends*" $output]} { error "exit $status: $output" }
}
check refuses_deck_without_heights {
    set folder [file join $scratch heights]
    file mkdir $folder
    foreach name {pulse_wave.txt codes.txt detector_sweep.txt} {
        file copy -force [file join $scratch bent $name] $folder
    }
    write [file join $folder run.sp] ".param tup=0.7u tmeasup=0.15u ttop=0.38u tmeastop=0.26u tlow=0.25u tmeaslow=0.13u tbase=0.45u tpre=0.33u tperiod=0.35u trise=5n tfall=200n tsettle=40n tedge=2n vfs=0.25\n"
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*no .param h1*" $output]} { error "exit $status: $output" }
}

finish pulse
