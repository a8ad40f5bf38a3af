# Bench post-script tests
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# Tuning-curve plan of five levels: level starts 0.3, 0.602, 0.874, 1.126, 1.398 us, end 1.7 us
set tcnl_plan ".param tstart=0.3u tsettle=50n tmeas=0.2u tmeas_near=0.22u tmeas_end=0.25u nlevels=5\n.param vfs=0.25 tedge=2n\n"
set tcnl_starts {0.3e-6 0.602e-6 0.874e-6 1.126e-6 1.398e-6 1.7e-6}
proc level_of {time} {
    global tcnl_starts
    if {$time < [lindex $tcnl_starts 0]} {
        return -1
    }
    for {set level 0} {$level < 4} {incr level} {
        if {$time < [lindex $tcnl_starts [expr {$level + 1}]]} {
            return $level
        }
    }
    return 4
}

# A ring at set level frequencies, from level 1's before the first level
# Each level's phase is counted back from its end, so that its last edge falls 0.01 cycle before
# the end whatever the frequency; the ring rests for 5 ns at each level's start, so that the jump
# of phase makes no edge at the end of the level before. With a
# split, the level's last split_cycles cycles run split Hz faster.
proc level_ring {frequencies {split_level none} {split 0.0} {split_cycles 0} {run_from 0.0}} {
    return [list apply {{frequencies split_level split split_cycles run_from time} {
        global tcnl_starts
        if {$time < $run_from} {
            return 0
        }
        set level [level_of $time]
        if {$level >= 0 && $time < [lindex $tcnl_starts $level] + 5e-9} {
            return 0
        }
        set frequency [lindex $frequencies [expr {$level < 0 ? 1 : $level}]]
        set end [lindex $tcnl_starts [expr {$level + 1}]]
        set phase [expr {$frequency * ($time - $end) + 0.01}]
        if {$level == $split_level} {
            set fast [expr {$frequency + $split}]
            set boundary [expr {$end - ($split_cycles + 0.01) / $fast}]
            if {$time > $boundary} {
                set phase [expr {$fast * ($time - $end) + 0.01}]
            } else {
                set phase [expr {$frequency * ($time - $boundary) - $split_cycles}]
            }
        }
        return $phase
    }} $frequencies $split_level $split $split_cycles $run_from]
}

proc tcnl_case {name ring_a ring_b} {
    global scratch tcnl_plan
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder run.sp] $tcnl_plan
    phase_waves [file join $folder tcnl_wave.txt] 1.7e-6 $ring_a $ring_b
    return $folder
}

# the deck's window sets: the short set is picked above vdd_long, and the long set, which does not
# fit this wave, below it
check tcnl_window_set_by_supply {
    set plan ".param tstart=0.3u tsettle=50n nlevels=5 vdd_long=1.15\n.param tmeas_short=0.2u tmeas_near_short=0.22u tmeas_end_short=0.25u\n.param tmeas_long=0.3u tmeas_near_long=0.32u tmeas_end_long=0.35u\n.param vfs=0.25 tedge=2n\n"
    set folder [tcnl_case tcnl_short [level_ring {40e6 55e6 70e6 85.5e6 100e6}] [level_ring {100e6 85e6 70e6 55e6 40e6}]]
    write [file join $folder run.sp] ".param vdd=1.2\n$plan"
    lassign [post_script tcnl_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    near [lindex [figures $output nl_pct] 0] [expr {100 * 0.5 / 120}] 0.002 nl_pct
    write [file join $folder run.sp] ".param vdd=1.08\n$plan"
    lassign [post_script tcnl_post.tcl $folder] status output
    if {$status == 0} { error "the long windows passed on a wave that does not hold them: $output" }
}

# tuning curve: ring A bends up by 0.5 MHz at level 3, ring B is straight
check tcnl_known_bow {
    set folder [tcnl_case tcnl [level_ring {40e6 55e6 70e6 85.5e6 100e6}] [level_ring {100e6 85e6 70e6 55e6 40e6}]]
    lassign [post_script tcnl_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    # A - B spans 120 MHz, level 3 lies 0.5 MHz off the line: 0.4167% in the window and both halves
    near [lindex [figures $output nl_pct] 0] [expr {100 * 0.5 / 120}] 0.002 nl_pct
    near [lindex [figures $output nl_first_pct] 0] [expr {100 * 0.5 / 120}] 0.002 nl_first_pct
    near [lindex [figures $output resolution_pct] 0] 0 0.002 resolution_pct
    set minimum [figures $output fmin_mhz]
    set maximum [figures $output fmax_mhz]
    near [llength $minimum] 2 0 "fmin count"
    near [lindex $minimum 0] 40 0.005 "ring A fmin"
    near [lindex $maximum 0] 100 0.005 "ring A fmax"
    near [lindex $minimum 1] 40 0.005 "ring B fmin"
    near [lindex $maximum 1] 100 0.005 "ring B fmax"
}

# a level whose frequency falls by 0.5 MHz halfway through its window: the halves disagree
check tcnl_known_resolution {
    # level 3 holds 18 cycles in 220 ns, 16 are fitted: the first 8 at 85.5 MHz, the last 8 at 85.0
    set folder [tcnl_case tcnl_split [level_ring {40e6 55e6 70e6 85.5e6 100e6} 3 -0.5e6 8] [level_ring {100e6 85e6 70e6 55e6 40e6}]]
    lassign [post_script tcnl_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    near [lindex [figures $output nl_first_pct] 0] 0.4167 0.002 nl_first_pct
    near [lindex [figures $output nl_second_pct] 0] 0 0.002 nl_second_pct
    near [lindex [figures $output resolution_pct] 0] 0.4167 0.002 resolution_pct
    # the whole window's fit lies between
    set whole [lindex [figures $output nl_pct] 0]
    if {$whole < 0.15 || $whole > 0.27} { error "nl_pct $whole is not between the halves" }
}

# the largest split wins, early or late
check tcnl_resolution_worst_in_both_orders {
    set ring_b [level_ring {100e6 85e6 70e6 55e6 40e6}]
    set results {}
    foreach {first_split last_split} {0.5e6 0.2e6 0.2e6 0.5e6} {
        # level 1 split on ring A (12 cycles, 8 fitted), level 3 on ring B (12 cycles)
        set ring_a [level_ring {40e6 55e6 70e6 85e6 100e6} 1 $first_split 4]
        set ring_b [level_ring {100e6 85e6 70e6 55e6 40e6} 3 [expr {-$last_split}] 4]
        set folder [tcnl_case tcnl_order_[llength $results] $ring_a $ring_b]
        lassign [post_script tcnl_post.tcl $folder] status output
        if {$status} { error "exit $status: $output" }
        lappend results [lindex [figures $output resolution_pct] 0]
    }
    near [lindex $results 0] 0.4167 0.002 "early worst"
    near [lindex $results 1] 0.4167 0.002 "late worst"
}

check tcnl_refuses_ring_starting_late {
    set folder [tcnl_case tcnl_late [level_ring {40e6 55e6 70e6 85e6 100e6}] [level_ring {100e6 85e6 70e6 55e6 40e6} none 0 0 0.28e-6]]
    lassign [post_script tcnl_post.tcl $folder] status output
    if {$status == 0 || ![string match "*ring B first runs at 0.28*" $output]} { error "exit $status: $output" }
}
check tcnl_refuses_short_window {
    # 150 ns at 40 MHz holds six cycles, fewer than two four-cycle groups
    set folder [tcnl_case tcnl_short [level_ring {40e6 55e6 70e6 85e6 100e6}] [level_ring {100e6 85e6 70e6 55e6 40e6}]]
    write [file join $folder run.sp] ".param tstart=0.3u tsettle=150n tmeas=0.1u tmeas_near=0.12u tmeas_end=0.15u nlevels=5\n.param vfs=0.25 tedge=2n\n"
    lassign [post_script tcnl_post.tcl $folder] status output
    if {$status == 0 || ![string match "*fewer than 8 cycles*" $output]} { error "exit $status: $output" }
}
check tcnl_refuses_missing_wave {
    set folder [file join $scratch tcnl_missing]
    file mkdir $folder
    write [file join $folder run.sp] $tcnl_plan
    lassign [post_script tcnl_post.tcl $folder] status output
    if {$status == 0} { error "passed without a wave file: $output" }
}
check tcnl_refuses_deck_without_plan {
    set folder [file join $scratch tcnl_plan]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.3u\n"
    file copy -force [file join $scratch tcnl tcnl_wave.txt] $folder
    lassign [post_script tcnl_post.tcl $folder] status output
    if {$status == 0 || ![string match "*the deck sets no .param*" $output]} { error "exit $status: $output" }
}
check tcnl_refuses_wave_cut_short {
    set folder [file join $scratch tcnl_cut]
    file mkdir $folder
    write [file join $folder run.sp] $tcnl_plan
    set handle [open [file join $scratch tcnl tcnl_wave.txt]]
    set lines [lrange [split [read $handle] \n] 0 70000]
    close $handle
    write [file join $folder tcnl_wave.txt] [join $lines \n]
    lassign [post_script tcnl_post.tcl $folder] status output
    if {$status == 0} { error "passed on a wave that ends early: $output" }
}

# A steps run of three 100 ns levels from 0.1 us, codes every 20 ns from 10 ns into each level:
# {level codes ...}, ovr on the samples at the times in flagged, and lines put before them
proc steps_case {name settle mean levels {flagged {}} {before ""}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.2u tdwell=100n nlevels=3 nsettle=$settle nmean=$mean\n"
    set lines "# time_ns valid ovr d s adv_a adv_b pos_a pos_b\n$before"
    foreach {level codes} $levels {
        set index 0
        foreach code $codes {
            set time [expr {100 + $level * 100 + 10 + 20 * $index}]
            set flag [expr {$time in $flagged}]
            append lines "$time 1 $flag $code 40 20 20 0 0\n"
            incr index
        }
    }
    write [file join $folder codes.txt] $lines
    return $folder
}

# steps: three levels of codes, the middle one 0.2 LSB above the line
set steps_levels {0 {9 9 -10 -10 -10} 1 {0 5 0 1 0} 2 {-9 0 10 10 10}}
check steps_known_error {
    lassign [post_script steps_post.tcl [steps_case steps 2 3 $::steps_levels]] status output
    if {$status} { error "exit $status: $output" }
    # means -10, 1/3, 10: line 0, span 20 LSB, error 1/3 LSB = 1.667%
    near [lindex [figures $output error_pct_fs] 0] [expr {100.0 / 3 / 20}] 1e-4 error_pct_fs
    near [lindex [figures $output quant_bound_pct] 0] 1.25 1e-6 quant_bound_pct
    near [lindex [figures $output ovr_in_range] 0] 0 0 ovr_in_range
}
check steps_counts_ovr_inside_the_range {
    # the same codes, ovr on the sample at 90 ns (before the first level's last dwell, not
    # counted) and on those at 130 and 250 ns
    set folder [steps_case steps_ovr 2 3 $::steps_levels {130 250} "90 1 1 9 40 20 20 0 0\n"]
    lassign [post_script steps_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    near [lindex [figures $output ovr_in_range] 0] 2 0 ovr_in_range
}
check steps_prints_first_and_last_halves {
    # four measured cycles a level: level 1 climbs from 1 to 3, level 2 falls from 13 to 11
    set folder [steps_case steps_halves 1 4 {0 {0 -10 -10 -10 -10} 1 {9 1 1 3 3} 2 {0 13 13 11 11}}]
    lassign [post_script steps_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    if {![string match "*level 1: mean code +2.0000, first 2 cycles +1.0000, last 2 cycles +3.0000, change +2.0000*" $output]} {
        error "level 1 halves: $output"
    }
    if {![string match "*level 2: mean code +12.0000, first 2 cycles +13.0000, last 2 cycles +11.0000, change -2.0000*" $output]} {
        error "level 2 halves: $output"
    }
}
check steps_refuses_invalid_sample {
    set folder [file join $scratch steps_invalid]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.2u tdwell=100n nlevels=3 nsettle=2 nmean=3\n"
    write [file join $folder codes.txt] "150 0 0 3 40 20 20 0 0\n"
    lassign [post_script steps_post.tcl $folder] status output
    if {$status == 0 || ![string match "*not valid*" $output]} { error "exit $status: $output" }
}
check steps_refuses_garbled_codes {
    set folder [file join $scratch steps_garbled]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.2u tdwell=100n nlevels=3 nsettle=2 nmean=3\n"
    write [file join $folder codes.txt] "150 1 0 x 40 20 20 0 0\n"
    lassign [post_script steps_post.tcl $folder] status output
    if {$status == 0} { error "passed on a garbled code" }
}

# noise: tests/noise.test.tcl

# loop gain: tests/loop.test.tcl

# Both start-up files of a folder, each ring's frequency a function of time (0 before it runs)
proc startup_waves {folder frequency_a frequency_b} {
    write [file join $folder run.sp] ".param tramp=50n\n"
    foreach state {cold dead} {
        set handle [open [file join $folder startup_$state.txt] w]
        puts $handle "time ring_a ring_b"
        set phase_a 0.0
        set phase_b 0.0
        for {set step 0} {$step <= 30000} {incr step} {
            set time [expr {$step * 50e-12}]
            set fa [apply $frequency_a $time]
            set fb [apply $frequency_b $time]
            set phase_a [expr {$phase_a + 50e-12 * $fa}]
            set phase_b [expr {$phase_b + 50e-12 * $fb}]
            puts $handle [format "%.6e %.5f %.5f" $time [expr {$fa > 0 ? -cos(2 * acos(-1) * $phase_a) : -1}] \
                [expr {$fb > 0 ? -cos(2 * acos(-1) * $phase_b) : -1}]]
        }
        close $handle
    }
}

# start-up: a ring starting at 0.3 us at 60 MHz, the other at 0.1 us gliding in
check startup_known_settling {
    set folder [file join $scratch startup]
    file mkdir $folder
    startup_waves $folder {{time} {expr {$time > 0.3e-6 ? 60e6 : 0}}} \
        {{time} {expr {$time > 0.1e-6 ? 70e6 - 20e6 * exp(-($time - 0.1e-6) / 100e-9) : 0}}}
    lassign [post_script startup_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    set settle [figures $output settle_us]
    set mode [figures $output fmid_mhz]
    near [llength $settle] 4 0 "settle count"
    # ring A: first rising crossing a quarter period after 0.3 us; cold counts from the 50 ns ramp
    near [lindex $settle 0] [expr {0.3 + 0.25 / 60 - 0.05}] 0.005 "ring A cold"
    near [lindex $settle 2] [expr {0.3 + 0.25 / 60}] 0.005 "ring A dead"
    # ring B: 20 MHz exp(-t/100 ns) falls under 0.7 MHz after 0.1 + 0.335 us, less the averaging
    near [lindex $settle 1] [expr {0.1 + 0.335 - 0.05}] 0.05 "ring B cold"
    near [lindex $mode 0] 60 0.05 "ring A mode"
    near [lindex $mode 1] 70 0.1 "ring B mode"
}
check startup_known_drift {
    # ring A rises by 1 MHz per us, ring B falls by 0.5 MHz per us: over the last 0.3 us (1.2 to
    # 1.5 us) 0.3 and 0.15 MHz, of a mid-scale frequency of 61.35 and 59.325 MHz
    set folder [file join $scratch startup_drift]
    file mkdir $folder
    startup_waves $folder {{time} {expr {60e6 + 1e12 * $time}}} {{time} {expr {60e6 - 0.5e12 * $time}}}
    lassign [post_script startup_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    set drift [figures $output drift_pct]
    near [llength $drift] 4 0 "drift count"
    near [lindex $drift 0] [expr {100 * 0.3 / 61.35}] 0.005 "ring A drift"
    near [lindex $drift 1] [expr {100 * 0.15 / 59.325}] 0.005 "ring B drift"
    if {![string match "*ring A: *drift +0.48*" $output] || ![string match "*ring B: *drift -0.25*" $output]} {
        error "drift signs not printed: $output"
    }
}
check startup_drift_of_a_settled_ring {
    # a still ring at 70 MHz: no drift
    set folder [file join $scratch startup_still]
    file mkdir $folder
    startup_waves $folder {{time} {expr {70e6}}} {{time} {expr {$time > 0.2e-6 ? 65e6 : 0}}}
    lassign [post_script startup_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    foreach value [figures $output drift_pct] { near $value 0 0.002 drift }
}
check startup_refuses_short_tail {
    # the rings start 0.1 us before the end: too few edges in the last 0.3 us
    set folder [file join $scratch startup_short]
    file mkdir $folder
    startup_waves $folder {{time} {expr {$time > 1.4e-6 ? 60e6 : 0}}} {{time} {expr {60e6}}}
    lassign [post_script startup_post.tcl $folder] status output
    if {$status == 0 || !([string match "*fewer than 8 cycles*" $output] || [string match "*still outside*" $output])} { error "exit $status: $output" }
}
check startup_refuses_dead_ring {
    set folder [file join $scratch startup_dead]
    file mkdir $folder
    write [file join $folder run.sp] ".param tramp=50n\n"
    foreach state {cold dead} {
        write [file join $folder startup_$state.txt] "time ring_a ring_b\n0 -0.5 -0.5\n1e-6 -0.5 -0.5\n"
    }
    lassign [post_script startup_post.tcl $folder] status output
    if {$status == 0} { error "passed with rings that never ran" }
}

# Over-range run: +2 FS to 0.8 us, mid-scale to 1.4 us, -2 FS to 2.1 us, mid-scale to 2.7 us
# Options: codes after each return to mid-scale, a ring stopped in the last phase, ring A running
# through -2 FS, TUNE A still rising at its end, and changes {index column value} to code lines.
proc overrange_case {name args} {
    global scratch
    set options [dict merge {
        first {12 9 6 4} second {-9 -5 0} stopped "" running 0 tune_low 0 edits {}
        kick 0 swing 1.0 power_up 0 crawl 0 race 0
    } $args]
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder run.sp] ".param vdd=1.2\n.param tplus=0.8u tminus=0.7u tmid=0.6u\n"

    # waves: rings at 50 and 55 MHz, but for the starved ring, stopped with its TUNE at 1.19 V, from
    # 0.1 us after the start of each over-range phase
    set handle [open [file join $folder overrange_wave.txt] w]
    puts $handle "time ring_a ring_b tune_a tune_b vr_a vr_b"
    for {set step 0} {$step <= 5400} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set ring_a [expr {[dict get $options swing] * sin(2 * acos(-1) * 50e6 * $time)}]
        set ring_b [expr {sin(2 * acos(-1) * 55e6 * $time)}]
        if {[dict get $options stopped] eq "B" && $step > 4200} { set ring_b -0.5 }
        if {$step > 400 && $step <= 1600} { set ring_b -0.5 }
        if {$step > 3000 && $step <= 4200 && [dict get $options race] > 0} {
            # ring B runs at the given frequency through -2 FS
            set ring_b [expr {sin(2 * acos(-1) * [dict get $options race] * $time)}]
        }
        if {$step > 3000 && $step <= 4200 && [dict get $options crawl]} {
            # ring A crawls at 11 MHz through -2 FS, 3.1 steps a sample, inside the window
            set ring_a [expr {sin(2 * acos(-1) * 11e6 * $time)}]
        } elseif {$step > 3000 && $step <= 4200 && ![dict get $options running]} {
            # stopped; with kick, its phase rests 10 mV below zero and each clock edge (every
            # 10 ns, from 1.5025 us) lifts it by 16 mV for 2 ns: plain crossings 10 ns apart
            set ring_a [expr {[dict get $options kick] ? (($step - 3005) % 20 < 4 ? 0.006 : -0.010) : -0.5}]
        }
        if {[dict get $options power_up] && $step <= 200} {
            # power-up: both rings stopped until 0.1 us
            set ring_a -0.5
            set ring_b -0.5
        }
        if {[dict get $options power_up] && $step <= 1600} { set ring_b -0.5 }
        set tune_a 0.6
        set tune_b 0.6
        if {$step > 400 && $step <= 1600} { set tune_b 1.19 }
        if {$step > 3000 && $step <= 4200} {
            set tune_a [expr {[dict get $options tune_low] ? 0.6 + 0.4 * max(0, $step - 3800) / 400.0 : 1.19}]
        }
        puts $handle [format "%.4e %.5f %.5f %.4f %.4f 0.6 0.6" $time $ring_a $ring_b $tune_a $tune_b]
    }
    close $handle

    # codes every 20 ns from 10 ns: over-range codes flagged, recovery, then +-1 around 0
    set lines [list "# time_ns valid ovr d s adv_a adv_b pos_a pos_b"]
    for {set index 0} {$index < 135} {incr index} {
        set time [expr {10 + 20 * $index}]
        set valid [expr {$time > 50}]
        if {$time < 800} {
            lassign {1 40 0} overrange advance_a advance_b
        } elseif {$time > 1400 && $time < 2100} {
            lassign {1 0 40} overrange advance_a advance_b
        } else {
            set after [expr {$time < 1400 ? ($time - 790) / 20 : ($time - 2090) / 20}]
            set recovery [dict get $options [expr {$time < 1400 ? "first" : "second"}]]
            set code [expr {$after <= [llength $recovery] ? [lindex $recovery [expr {$after - 1}]] : ($after % 2 ? 1 : -1)}]
            lassign [list 0 [expr {20 + $code}] 20] overrange advance_a advance_b
        }
        lappend lines [list $time $valid $overrange [expr {$advance_a - $advance_b}] 40 $advance_a $advance_b 0 0]
    }
    foreach {index column value} [dict get $options edits] {
        lset lines $index $column $value
    }
    write [file join $folder codes.txt] [join $lines \n]\n
    return $folder
}

check overrange_known_recovery {
    # after +2 FS: 12 9 6 4 1 -1 ...: the mean of samples 5..8 is the first within 1 LSB of 0
    # after -2 FS: -9 -5 0 1 -1 ...: samples 3..6
    lassign [post_script overrange_post.tcl [overrange_case overrange]] status output
    if {$status} { error "exit $status: $output" }
    set cycles [figures $output recover_cycles]
    near [llength $cycles] 2 0 "recover count"
    near [lindex $cycles 0] 5 0 "after +2 FS"
    near [lindex $cycles 1] 3 0 "after -2 FS"
}
check overrange_known_recovery_other_order {
    lassign [post_script overrange_post.tcl [overrange_case overrange_swapped first {-9 -5 0} second {12 9 6 4}]] status output
    if {$status} { error "exit $status: $output" }
    set cycles [figures $output recover_cycles]
    near [lindex $cycles 0] 3 0 "after +2 FS"
    near [lindex $cycles 1] 5 0 "after -2 FS"
}
check overrange_refuses_held_code {
    # line 85 is the sample at 1690 ns, at -2 FS: d kept at -25 while the advances give -40
    lassign [post_script overrange_post.tcl [overrange_case overrange_held edits {85 3 -25}]] status output
    if {$status == 0 || ![string match "*d is -25 at 1690 ns*held*" $output]} { error "exit $status: $output" }
}
check overrange_refuses_missing_flag {
    # line 97, 1930 ns, at -2 FS 430 ns after ring A's last edge, without ovr
    lassign [post_script overrange_post.tcl [overrange_case overrange_flag edits {97 2 0}]] status output
    if {$status == 0 || ![string match "*1930.0 ns is out of range and carries no ovr*" $output]} { error "exit $status: $output" }
}
check overrange_refuses_tune_short_of_rail {
    # TUNE A climbs 0.4 V over the last 200 ns of -2 FS: about 200 mV in the last 100 ns
    lassign [post_script overrange_post.tcl [overrange_case overrange_tune tune_low 1]] status output
    if {$status == 0 || ![string match "*at -2 FS, TUNE A still rises by 200.0 mV*" $output]} { error "exit $status: $output" }
}
check overrange_refuses_starved_ring_running {
    lassign [post_script overrange_post.tcl [overrange_case overrange_running running 1]] status output
    if {$status == 0 || ![string match "*at -2 FS, ring A still runs in range in the last 100 ns*" $output]} { error "exit $status: $output" }
}
check overrange_ignores_a_lone_edge_of_a_stopped_ring {
    # two crossings of ring A 1 ns apart at 1.8 us, 300 ns after its last edge (1.5 us), as a
    # clock edge's kickback makes
    set folder [overrange_case overrange_glitch]
    set handle [open [file join $folder overrange_wave.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lset lines 3601 1 0.2
    lset lines 3602 1 -0.2
    lset lines 3603 1 0.2
    write [file join $folder overrange_wave.txt] [join $lines \n]\n
    lassign [post_script overrange_post.tcl $folder] status output
    if {$status || ![string match "*-2 FS: ring A below 3.57 MHz from 1.780 us*" $output]} { error "exit $status: $output" }
}
check overrange_ignores_kickback_on_a_stopped_ring {
    # ring A stopped from 1.5 us with its phase near zero, kicked across it every 10 ns
    lassign [post_script overrange_post.tcl [overrange_case overrange_kick kick 1]] status output
    if {$status || ![string match "*-2 FS: ring A below 3.57 MHz from 1.780 us*" $output]} { error "exit $status: $output" }
    set cycles [figures $output recover_cycles]
    near [lindex $cycles 1] 3 0 "after -2 FS"
}
check overrange_counts_a_ring_with_a_small_swing {
    # ring A runs on through -2 FS with a swing of +-0.05 V, above the 30 mV hysteresis
    lassign [post_script overrange_post.tcl [overrange_case overrange_small running 1 swing 0.05]] status output
    if {$status == 0 || ![string match "*at -2 FS, ring A still runs in range in the last 100 ns*" $output]} { error "exit $status: $output" }
}
check overrange_judges_from_the_running_ring_start {
    # both rings stopped until 0.1 us, ring B through +2 FS: the sample at 90 ns (line 5) is not
    # judged, ring A running in range from 0.12 us and ring B out of range from 0.28 us
    set folder [overrange_case overrange_power power_up 1 edits {5 2 0}]
    lassign [post_script overrange_post.tcl $folder] status output
    if {$status || ![string match "*+2 FS: ring B below 3.57 MHz from 0.280 us, ring A in range from 0.12*" $output]} { error "exit $status: $output" }
    near [lindex [figures $output recover_cycles] 0] 5 0 "after +2 FS"
}
check overrange_refuses_missing_flag_after_the_running_ring_starts {
    # the same, with the sample at 350 ns (line 18) unflagged
    lassign [post_script overrange_post.tcl [overrange_case overrange_power_flag power_up 1 edits {18 2 0}]] status output
    if {$status == 0 || ![string match "*350.0 ns is out of range and carries no ovr*" $output]} { error "exit $status: $output" }
}
check overrange_refuses_a_running_ring_that_never_runs {
    # ring A stopped all through +2 FS as well as ring B
    set folder [overrange_case overrange_dead power_up 1]
    set handle [open [file join $folder overrange_wave.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    for {set index 1} {$index <= 1601} {incr index} {
        lset lines $index 1 -0.5
    }
    write [file join $folder overrange_wave.txt] [join $lines \n]\n
    lassign [post_script overrange_post.tcl $folder] status output
    if {$status == 0 || ![string match "*at +2 FS, ring A never runs in range*" $output]} { error "exit $status: $output" }
}
check overrange_flags_only_after_the_ring_stops {
    # the sample at 1790 ns (line 90) lies within 320 ns of ring A's last edge, 1.5 us: not judged
    lassign [post_script overrange_post.tcl [overrange_case overrange_early edits {90 2 0}]] status output
    if {$status} { error "exit $status: $output" }
}
check overrange_flags_a_racing_ring_beside_a_crawling_one {
    # ring A crawls at 11 MHz through -2 FS and ring B races at 143 MHz, 40 steps a sample, above
    # the window's top of 36 (38 steps, 135.7 MHz, reads 37 or more)
    lassign [post_script overrange_post.tcl [overrange_case overrange_race crawl 1 race 143e6]] status output
    if {$status || ![string match "*-2 FS: ring B above 135.7 MHz from 1.50*ovr on all*" $output]} { error "exit $status: $output" }
}
check overrange_refuses_a_crawling_ring_without_a_racing_one {
    # the same crawl, ring B at 130 MHz: 36.4 steps may read 36, inside the window
    lassign [post_script overrange_post.tcl [overrange_case overrange_crawl crawl 1 race 130e6]] status output
    if {$status == 0 || ![string match "*at -2 FS, ring A still runs in range in the last 100 ns*ring B runs no faster than the window's top*" $output]} { error "exit $status: $output" }
}
check overrange_refuses_a_racing_ring_without_ovr {
    # racing ring B, the sample at 1690 ns (line 85) unflagged
    lassign [post_script overrange_post.tcl [overrange_case overrange_race_flag crawl 1 race 143e6 edits {85 2 0}]] status output
    if {$status == 0 || ![string match "*1690.0 ns is out of range and carries no ovr*" $output]} { error "exit $status: $output" }
}
check overrange_refuses_stopped_ring {
    lassign [post_script overrange_post.tcl [overrange_case overrange_stopped stopped B]] status output
    if {$status == 0 || ![string match "*after -2 FS, ring B is stopped*" $output]} { error "exit $status: $output" }
}
check overrange_refuses_late_recovery {
    # 22 samples 10 LSB off, of 30 at mid-scale: back at sample 23, inside the final 8
    lassign [post_script overrange_post.tcl [overrange_case overrange_late second [lrepeat 22 10]]] status output
    if {$status == 0 || ![string match "*after -2 FS, the code is not back*only after 23 cycles of 30*" $output]} { error "exit $status: $output" }
}
check overrange_refuses_missing_codes {
    set folder [overrange_case overrange_nocodes]
    file delete [file join $folder codes.txt]
    lassign [post_script overrange_post.tcl $folder] status output
    if {$status == 0 || ![string match "*cannot read*codes.txt*" $output]} { error "exit $status: $output" }
}
check overrange_refuses_garbled_wave {
    set folder [overrange_case overrange_garbled]
    write [file join $folder overrange_wave.txt] "time ring_a ring_b tune_a tune_b vr_a vr_b\n0 0 0 0.6 0.6 0.6\n"
    lassign [post_script overrange_post.tcl $folder] status output
    if {$status == 0 || ![string match "*expected 7*" $output]} { error "exit $status: $output" }
}

finish posts
