# Measurement script tests
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

set passed 0
set failed 0
set misses {}

proc check {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        incr failed
        puts "FAIL $name: $result"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc near {got want tolerance {what ""}} {
    if {abs($got - $want) > $tolerance} {
        error "$what got $got, want $want within $tolerance"
    }
}

proc refuses {script pattern} {
    if {![catch {uplevel 1 $script} result]} {
        error "accepted what it should refuse"
    }
    if {![string match $pattern $result]} {
        error "refused with '$result', not '$pattern'"
    }
}

# sampled signals
proc sine_wave {frequency amplitude phase_deg offset stop step} {
    set times {}
    set values {}
    set phase [expr {$phase_deg * acos(-1) / 180.0}]
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {$offset + $amplitude * cos(2 * acos(-1) * $frequency * $time + $phase)}]
    }
    return [list $times $values]
}

set cases [file join $here cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] measure_test_[pid]]
file mkdir $scratch

# tables
check table_reads_header_and_columns {
    set path [file join $scratch good.txt]
    set handle [open $path w]
    puts $handle "time v(a) v(b)\n0 1 2\n1e-9 3 4.5"
    close $handle
    set rows [measure::read_table $path 3]
    near [llength $rows] 2 0 rows
    near [lindex [measure::column $rows 2] 1] 4.5 0 value
}
check table_refuses_garbled_value {
    refuses {measure::read_table [file join $cases wave_garbled.txt]} "*is not a number*"
}
check table_refuses_nan {
    set path [file join $scratch nan.txt]
    set handle [open $path w]
    puts $handle "0 1\n1e-9 NaN"
    close $handle
    refuses {measure::read_table $path} "*is not a number*"
}
check table_refuses_ragged_row {
    refuses {measure::read_table [file join $cases wave_ragged.txt]} "*expected 3*"
}
check table_refuses_empty {
    refuses {measure::read_table [file join $cases wave_empty.txt]} "*no data*"
}
check table_refuses_missing_file {
    refuses {measure::read_table [file join $cases no_such_file.txt]} "*cannot read*"
}

# SPICE numbers and deck parameters
check spice_number_scales {
    near [measure::spice_number 1.5u] 1.5e-6 1e-18 u
    near [measure::spice_number 2m] 2e-3 1e-15 m
    near [measure::spice_number 10meg] 1e7 1e-6 meg
    near [measure::spice_number 560n] 5.6e-7 1e-18 n
    near [measure::spice_number 3e-9] 3e-9 1e-21 plain
}
check spice_number_refuses_text {
    refuses {measure::spice_number volts} "*not a SPICE number*"
}
check deck_params_last_definition_wins {
    set params [measure::deck_params [file join $cases deck_params.sp]]
    lassign [measure::require $params tstart tdwell levels settle] start dwell levels settle
    near $start 1e-6 1e-18 tstart
    near $dwell 5.6e-7 1e-18 tdwell
    near $levels 8 0 levels
    near $settle 12 0 settle
    if {[dict exists $params vin]} {
        error "an expression was read as a number"
    }
}
check deck_params_missing_name_fails {
    set params [measure::deck_params [file join $cases deck_params.sp]]
    refuses {measure::require $params tstop} "*no .param tstop*"
}

# crossings and frequency
check frequency_of_a_sine {
    lassign [sine_wave 70e6 0.3 0 0.3 200e-9 5e-12] times values
    set crossings [measure::rising_crossings $times $values 0.3]
    near [measure::window_frequency $crossings 10e-9 190e-9] 70e6 2e3 frequency
}
check rising_not_falling_edge {
    # a 25% duty square wave with 100 ps edges: rising edges at 1 ns + k 10 ns
    set times {}
    set values {}
    for {set period 0} {$period < 5} {incr period} {
        set base [expr {$period * 10e-9}]
        foreach {time value} {0 0 1e-9 0 1.1e-9 1 3.5e-9 1 3.6e-9 0} {
            lappend times [expr {$base + $time}]
            lappend values $value
        }
    }
    set crossings [measure::rising_crossings $times $values 0.5]
    near [lindex $crossings 0] 1.05e-9 1e-15 "first rising crossing"
    near [llength $crossings] 5 0 count
}
check frequency_over_whole_groups {
    # periods of 9, 11, 10, 10 ns repeat every four: the mean is 100 MHz only over whole groups
    set crossings {0}
    set time 0
    for {set index 0} {$index < 9} {incr index} {
        set time [expr {$time + [lindex {9e-9 11e-9 10e-9 10e-9} [expr {$index % 4}]]}]
        lappend crossings $time
    }
    near [measure::window_frequency $crossings 0 1 4] 100e6 1 "grouped"
    near [measure::window_frequency $crossings 0 1] [expr {9 / 89e-9}] 1 "ungrouped"
    near [measure::window_frequency {0 9e-9 20e-9} 0 1 4] 1e8 1 "fewer periods than a group"
}
check frequency_refuses_too_few_crossings {
    refuses {measure::window_frequency {1e-9 2e-9} 0 1} "*need 3 or more*"
}
check hysteresis_counts_a_dipped_crossing_once {
    # rises through 0 at 1 ns, dips to -4 mV at 1.1 ns, rises again, falls to -0.5 V, rises at 6 ns
    set times {0 1e-9 1.05e-9 1.1e-9 1.2e-9 2e-9 4e-9 5e-9 6e-9 7e-9}
    set values {-0.5 0.0 0.004 -0.004 0.05 0.5 0.5 -0.5 0.0 0.5}
    set once [measure::rising_crossings $times $values 0.0 0.1]
    near [llength $once] 2 0 "count with 0.1 V"
    near [lindex $once 0] 1e-9 1e-15 "first crossing, the first pass"
    near [lindex $once 1] 6e-9 1e-15 "second crossing"
    set twice [measure::rising_crossings $times $values 0.0]
    near [llength $twice] 3 0 "count without hysteresis"
}
check hysteresis_keeps_every_real_edge {
    # a sine of 0.3 V amplitude swings well past 0.1 V: the same edges with and without it
    lassign [sine_wave 70e6 0.3 0 0.0 200e-9 5e-12] times values
    set plain [measure::rising_crossings $times $values 0.0]
    set held [measure::rising_crossings $times $values 0.0 0.1]
    near [llength $held] [llength $plain] 0 count
    near [llength $held] 14 0 "fourteen cycles in 200 ns"
    near [lindex $held end] [lindex $plain end] 1e-15 "last edge"
    # a swing that starts below the threshold and never leaves the band counts one edge only
    lassign [sine_wave 70e6 0.05 180 0.0 200e-9 5e-12] times values
    near [llength [measure::rising_crossings $times $values 0.0 0.1]] 1 0 "inside the band"
}
check hysteresis_refuses_a_garbled_value {
    refuses {measure::rising_crossings {0 1} {0 1} 0.5 -0.1} "*hysteresis*"
    refuses {measure::rising_crossings {0 1} {0 1} 0.5 abc} "*hysteresis*"
}
check crossings_refuse_backward_time {
    refuses {measure::rising_crossings {0 2 1} {0 1 0} 0.5} "*backwards*"
}

# fits over edge times
check edge_fit_known_period {
    # 20 ns periods with a timing offset: 50 MHz
    set edges {}
    for {set index 0} {$index < 12} {incr index} { lappend edges [expr {3e-9 + $index * 20e-9}] }
    near [measure::edge_fit $edges] 50e6 1e-3 frequency
}
check edge_fit_refuses_falling_times {
    refuses {measure::edge_fit {3e-9 2e-9 1e-9}} "*do not ascend*"
}
check edge_fit_refuses_too_few {
    refuses {measure::edge_fit {1e-9 2e-9}} "*too few*"
}
check level_fit_whole_groups_and_halves {
    # periods of 9, 11, 10, 10 ns repeat every four: 100 MHz over whole groups; then 20 more
    # cycles at 12.5 ns (80 MHz) in a window of their own, of which only the latest 16 are fitted
    set edges {0}
    set time 0
    for {set index 0} {$index < 16} {incr index} {
        set time [expr {$time + [lindex {9e-9 11e-9 10e-9 10e-9} [expr {$index % 4}]]}]
        lappend edges $time
    }
    lassign [measure::level_fit $edges 0 1] all first second
    near $all 100e6 1 "all"
    near $first 100e6 1 "first half"
    near $second 100e6 1 "second half"
    # a plain line through the same edges is biased by the pattern
    if {abs([measure::edge_fit $edges] - 100e6) < 1e4} { error "the pattern left no bias to remove" }
    set from [expr {$time + 1e-12}]
    for {set index 0} {$index < 20} {incr index} {
        set time [expr {$time + 12.5e-9}]
        lappend edges $time
    }
    lassign [measure::level_fit $edges $from 1] all first second
    near $all 80e6 1 "latest 16 cycles"
}
check level_fit_halves_in_order {
    # 8 cycles at 10 ns, then 8 at 12.5 ns: the first half is the faster
    set edges {0}
    set time 0
    foreach period [concat [lrepeat 8 10e-9] [lrepeat 8 12.5e-9]] {
        set time [expr {$time + $period}]
        lappend edges $time
    }
    lassign [measure::level_fit $edges 0 1] all first second
    near $first 100e6 1 "first half"
    near $second 80e6 1 "second half"
}
check level_fit_refuses_short_window {
    refuses {measure::level_fit {0 1e-8 2e-8 3e-8 4e-8 5e-8 6e-8 7e-8} 0 1} "*fewer than 8 cycles*"
}
check drift_fit_known_glide {
    # f = 50 MHz + 1 MHz/us t: over 0.7 to 1.0 us a rise of 0.3 MHz; the frequency is that at
    # the middle edge of the latest whole groups
    set edges {}
    set phase 0.0
    for {set step 1} {$step <= 1000000} {incr step} {
        set time [expr {$step * 1e-12}]
        set phase [expr {$phase + 1e-12 * (50e6 + 1e12 * $time)}]
        if {$phase >= [llength $edges] + 1} { lappend edges $time }
    }
    lassign [measure::drift_fit $edges 0.7e-6 1.0e-6] frequency drift
    set used [measure::window_edges $edges 0.7e-6 1.0e-6 4]
    set middle [lindex $used [expr {([llength $used] - 1) / 2}]]
    near $frequency [expr {50e6 + 1e12 * $middle}] 2e3 frequency
    near $drift 0.3e6 3e3 drift
    # the same glide falling
    set falling {}
    foreach time [lreverse $edges] { lappend falling [expr {1e-6 - $time}] }
    lassign [measure::drift_fit $falling 0 0.3e-6] frequency drift
    near $drift -0.3e6 3e3 "falling drift"
}
check drift_fit_ignores_pattern {
    # periods of 9, 11, 10, 10 ns at a steady 100 MHz: no drift
    set edges {0}
    set time 0
    for {set index 0} {$index < 32} {incr index} {
        set time [expr {$time + [lindex {9e-9 11e-9 10e-9 10e-9} [expr {$index % 4}]]}]
        lappend edges $time
    }
    lassign [measure::drift_fit $edges 0 [lindex $edges end]] frequency drift
    near $frequency 100e6 1 frequency
    near $drift 0 1 drift
}
check drift_fit_refuses_few_edges {
    refuses {measure::drift_fit {0 1e-8 2e-8 3e-8 4e-8} 0 1} "*fewer than 8 cycles*"
}
check endpoint_residuals_signed {
    set residuals [measure::endpoint_residuals {0 1 2 3} {0 1.3 1.9 3}]
    near [lindex $residuals 1] 10.0 1e-9 "above the line"
    near [lindex $residuals 2] -3.3333333 1e-6 "below the line"
    near [lindex $residuals 0] 0 1e-12 "end point"
}

# endpoint line
check endpoint_deviation_known_bow {
    # y = x + 0.1 (x - 2)^2 - 0.4 on x = 0..4: ends 0 and 4, middle 1.6 against 2
    set xs {0 1 2 3 4}
    set ys {}
    foreach x $xs { lappend ys [expr {$x + 0.1 * ($x - 2) ** 2 - 0.4}] }
    lassign [measure::endpoint_deviation $xs $ys] percent where
    near $percent 10.0 1e-9 percent
    near $where 2 0 index
}
check endpoint_deviation_worst_in_both_orders {
    lassign [measure::endpoint_deviation {0 1 2 3} {0 1.3 1.9 3}] first_percent first_where
    lassign [measure::endpoint_deviation {0 1 2 3} {0 1.1 2.4 3}] second_percent second_where
    near $first_where 1 0 "early worst"
    near $first_percent 10.0 1e-9 "early percent"
    near $second_where 2 0 "late worst"
    near $second_percent 13.3333333 1e-6 "late percent"
}
check endpoint_deviation_falling_line {
    lassign [measure::endpoint_deviation {0 1 2} {10 4 0}] percent where
    near $percent 10.0 1e-9 percent
}
check endpoint_deviation_refuses_flat_ends {
    refuses {measure::endpoint_deviation {0 1 2} {1 2 1}} "*span nothing*"
}

# Fourier sums and loop margins
check fourier_amplitude_and_phase {
    lassign [sine_wave 5e6 0.3 30 0.1 1e-6 1e-10] times values
    lassign [measure::fourier $times $values 5e6 0 1e-6] re im
    near $re [expr {0.3 * cos(acos(-1) / 6)}] 1e-4 re
    near $im [expr {0.3 * sin(acos(-1) / 6)}] 1e-4 im
}
check fourier_ignores_offset_off_grid {
    # the time points miss the window's ends by 0.3 ns; a 0.6 V offset must not leak
    lassign [sine_wave 5e6 0.002 0 0.6 1.2e-6 0.7e-9] times values
    lassign [measure::fourier $times $values 5e6 0.1e-6 1.1e-6] re im
    near $re 0.002 2e-6 re
    near $im 0 2e-6 im
}
check fourier_refuses_uncovered_window {
    lassign [sine_wave 5e6 0.3 0 0 0.5e-6 1e-10] times values
    refuses {measure::fourier $times $values 5e6 0 1e-6} "*does not cover*"
}
check fourier_rejects_other_tone {
    lassign [sine_wave 7e6 0.3 0 0 1e-6 1e-10] times values
    near [measure::magnitude [measure::fourier $times $values 5e6 0 1e-6]] 0 1e-4 leak
}
check loop_margins_two_pole {
    # T = A / ((1 + s/w1)(1 + s/w2)), A = 1000, f1 = 10 kHz, f2 = 20 MHz
    set frequencies {}
    set gains {}
    foreach frequency {1e6 2e6 4e6 6e6 8e6 1e7 1.3e7 1.6e7 2e7 3e7} {
        set x1 [expr {$frequency / 1e4}]
        set x2 [expr {$frequency / 2e7}]
        set denominator [list [expr {1 - $x1 * $x2}] [expr {$x1 + $x2}]]
        lappend frequencies $frequency
        lappend gains [measure::divide {1000 0} $denominator]
    }
    lassign [measure::loop_margins $frequencies $gains] ugf margin
    # exact: |T| = 1 at f = 8.8 MHz, phase margin 66.2 degrees (solved numerically)
    set fu 1e7
    for {set step 0} {$step < 60} {incr step} {
        set x1 [expr {$fu / 1e4}]
        set x2 [expr {$fu / 2e7}]
        set m [expr {1000 / (hypot(1, $x1) * hypot(1, $x2))}]
        set fu [expr {$fu * $m ** 0.5}]
    }
    set exact_margin [expr {180 - (atan($fu / 1e4) + atan($fu / 2e7)) * 180 / acos(-1)}]
    near $ugf $fu [expr {0.02 * $fu}] ugf
    near $margin $exact_margin 1.0 margin
}
check loop_margins_refuse_undecided {
    refuses {measure::loop_margins {1e6 2e6} {{5 0} {3 -1}}} "*does not fall through 1*"
}

# steps and settling
check step_means_known {
    set samples {}
    for {set index 0} {$index < 60} {incr index} {
        set time [expr {($index + 0.5) * 20e-9}]
        set level [expr {int($time / 600e-9)}]
        lappend samples [list $time [expr {$level == 0 ? -5 + $index % 2 : 7}]]
    }
    set means [measure::step_means $samples 0 600e-9 2 4 16]
    near [lindex $means 0] -4.5 1e-12 "first mean"
    near [lindex $means 1] 7 1e-12 "second mean"
}
check step_samples_keep_the_measured_cycles {
    set samples {}
    for {set index 0} {$index < 10} {incr index} {
        lappend samples [list [expr {($index + 0.5) * 20e-9}] $index]
    }
    set kept [measure::step_samples $samples 0 100e-9 2 2 3]
    if {$kept ne {{2 3 4} {7 8 9}}} { error "kept $kept" }
}
check mean_refuses_nothing {
    refuses {measure::mean {}} "*mean of nothing*"
}
check step_means_refuse_short_level {
    refuses {measure::step_means {{1e-9 1} {2e-9 2}} 0 1e-6 1 12 16} "*needs 28*"
}
check settle_time_of_a_late_ring {
    # a ring that starts at 0.5 us at exactly its final 50 MHz: settled when it starts
    set crossings {}
    for {set index 0} {$index < 100} {incr index} {
        lappend crossings [expr {0.5e-6 + $index * 20e-9}]
    }
    lassign [measure::settle_time $crossings 0.1e-6 0.4e-6 0.01] settle final
    near $settle 0.4e-6 1e-12 settle
    near $final 50e6 1 final
}
check settle_time_of_a_gliding_ring {
    # frequency 40 MHz + 20 MHz exp(-t / 100 ns): within 1% (0.6 MHz) after about 100 ns ln(33.3)
    set crossings {}
    set phase 0.0
    set time 0.0
    set step 1e-11
    while {$time < 2e-6} {
        set phase [expr {$phase + $step * (40e6 + 20e6 * exp(-$time / 100e-9))}]
        set time [expr {$time + $step}]
        if {$phase >= [llength $crossings] + 1} {
            lappend crossings $time
        }
    }
    lassign [measure::settle_time $crossings 0 0.3e-6 0.01] settle final
    near $final 40e6 1e4 final
    near $settle [expr {100e-9 * log(20.0 / 0.4)}] 40e-9 settle
}
check settle_time_refuses_unsettled_ring {
    # four-cycle groups alternating 2% apart to the end: never within 1% of the mean
    set crossings {}
    set time 0.0
    for {set index 0} {$index < 200} {incr index} {
        set period [expr {($index / 4) % 2 ? 20.2e-9 : 19.8e-9}]
        set time [expr {$time + $period}]
        lappend crossings $time
    }
    refuses {measure::settle_time $crossings 0 0.3e-6 0.005} "*still outside*"
}

file delete -force $scratch
if {[llength $misses]} {
    puts "listed misses: [join $misses {, }]"
}
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
