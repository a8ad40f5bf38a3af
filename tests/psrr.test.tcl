# Supply-rejection measurement tests
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# Plan of a short run: window 0.3 to 2.3 us, step at 2.33 us, -FS read 2.382 to 2.582 us, +FS
# 2.634 to 2.834 us
set psrr_plan ".param tstart=0.3u twindow=2u tguard=30n tsettle=50n tedge=2n tspan=0.2u\n.param ripple_hz=1e6\n"
set psrr_end 2.834e-6
set psrr_edges {2.332e-6 2.584e-6}

# Each ring's phase in cycles: frequencies {window -FS +FS} in Hz, and a tone of amplitude tone Hz
# at tone_hz on the ring's frequency throughout; 0 (stopped) before run_from. A pattern that repeats
# every four cycles moves each edge by up to 3% of a cycle, as the round-trip counter does.
proc ring_phase {frequencies tone tone_hz {run_from 0.0} {lead 0.0}} {
    return [list apply {{frequencies tone tone_hz run_from lead time} {
        global psrr_edges
        if {$time < $run_from} {
            return 0
        }
        lassign $frequencies window low high
        lassign $psrr_edges first second
        set phase [expr {$window * min($time, $first)}]
        if {$time > $first} {
            set phase [expr {$phase + $low * (min($time, $second) - $first)}]
        }
        if {$time > $second} {
            set phase [expr {$phase + $high * ($time - $second)}]
        }
        set omega [expr {2 * acos(-1) * $tone_hz}]
        set phase [expr {$phase + 0.013 + $tone * sin($omega * ($time + $lead)) / $omega}]
        return [expr {$phase + 0.03 * sin(acos(-1) * $phase / 2) + 0.01 * cos(acos(-1) * $phase)}]
    }} $frequencies $tone $tone_hz $run_from $lead]
}

# A run folder: ring A 85, 40 and 100 MHz, ring B 55, 100 and 40 MHz (span 120 MHz, 0.75 at
# +FS/2); the difference's tone of amplitude tone Hz at tone_hz split between the rings, a tone of
# amplitude common Hz on both, each lead seconds early
proc psrr_case {name tone {tone_hz 1e6} {common 0.0} {plan ""} {stop ""} {late 0.0} {lead 0.0}} {
    global scratch psrr_plan psrr_end
    if {$plan eq ""} { set plan $psrr_plan }
    if {$stop eq ""} { set stop $psrr_end }
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder run.sp] $plan
    set phase_a [ring_phase {85e6 40e6 100e6} [expr {$common + 0.5 * $tone}] $tone_hz 0.0 $lead]
    set phase_b [ring_phase {55e6 100e6 40e6} [expr {$common - 0.5 * $tone}] $tone_hz $late $lead]
    phase_waves [file join $folder psrr_wave.txt] $stop $phase_a $phase_b 50e-12
    return $folder
}

proc psrr_figure {output name} {
    set values [figures $output $name]
    if {[llength $values] != 1} {
        error "$name printed [llength $values] times: $output"
    }
    return [lindex $values 0]
}

# a tone of 60 kHz on a 120 MHz span is -60 dBFS (a full-scale sine has 60 MHz amplitude)
check psrr_known_tone {
    set folder [psrr_case psrr_known 60e3]
    lassign [post_script psrr_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    near [psrr_figure $output tone_dbfs] -60.0 0.1 tone_dbfs
    near [psrr_figure $output span_mhz] 120.0 0.05 span_mhz
    near [psrr_figure $output level_share] 0.75 0.001 level_share
    near [psrr_figure $output ripple_mhz] 1.0 1e-9 ripple_mhz
    if {[psrr_figure $output common_dbfs] > -90} { error "a differential tone read as common: $output" }
}

# the tone's phase against the ripple's sine: the cases' frequency tone is a cosine, 90 degrees;
# the rings swapped in their tone, -90 degrees; three quarters of a period early, a sine, 0 degrees
check psrr_tone_phase {
    set folder [psrr_case psrr_known 60e3]
    lassign [post_script psrr_post.tcl $folder] status output
    near [psrr_figure $output tone_deg] 90.0 0.5 "tone_deg of a cosine"
    set folder [psrr_case psrr_inverted -60e3]
    lassign [post_script psrr_post.tcl $folder] status output
    near [psrr_figure $output tone_deg] -90.0 0.5 "tone_deg inverted"
    set folder [psrr_case psrr_sine 60e3 1e6 0.0 "" "" 0.0 0.75e-6]
    lassign [post_script psrr_post.tcl $folder] status output
    near [psrr_figure $output tone_deg] 0.0 0.5 "tone_deg of a sine"
    near [psrr_figure $output tone_dbfs] -60.0 0.1 "tone_dbfs of a sine"
}

# twice the tone reads 6 dB higher
check psrr_factor_two {
    set folder [psrr_case psrr_double 120e3]
    lassign [post_script psrr_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    near [psrr_figure $output tone_dbfs] [expr {-60.0 + 20 * log10(2)}] 0.1 tone_dbfs
}

# a tone at 2.7 MHz is not picked at 1 MHz, and is read at 2.7 MHz when the run says so
check psrr_wrong_frequency_not_picked {
    set folder [psrr_case psrr_wrong 60e3 2.7e6]
    lassign [post_script psrr_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    set read [psrr_figure $output tone_dbfs]
    if {$read > -75} { error "a 2.7 MHz tone read $read dBFS at 1 MHz" }
    write [file join $folder run.sp] [string map {ripple_hz=1e6 ripple_hz=2.7e6} $psrr_plan]
    lassign [post_script psrr_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    near [psrr_figure $output tone_dbfs] -60.0 0.1 "tone_dbfs at 2.7 MHz"
}

# a tone common to both rings stays out of the difference and shows as common
check psrr_common_tone_apart {
    set folder [psrr_case psrr_common 0.0 1e6 60e3]
    lassign [post_script psrr_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    if {[psrr_figure $output tone_dbfs] > -90} { error "a common tone read as differential: $output" }
    near [psrr_figure $output common_dbfs] -60.0 0.1 common_dbfs
    near [psrr_figure $output common_deg] 90.0 0.5 common_deg
    set folder [psrr_case psrr_common_inverted 0.0 1e6 -60e3]
    lassign [post_script psrr_post.tcl $folder] status output
    near [psrr_figure $output common_deg] -90.0 0.5 "common_deg inverted"
}

# the rings swapped: the difference falls from -FS to +FS, which is refused
check psrr_refuses_falling_span {
    set folder [psrr_case psrr_swapped 60e3]
    set handle [open [file join $folder psrr_wave.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set swapped [list "time ring_a ring_b"]
    foreach line [lrange $lines 1 end] {
        lassign $line time a b
        lappend swapped "$time $b $a"
    }
    write [file join $folder psrr_wave.txt] [join $swapped \n]
    post_refuses psrr_post.tcl $folder "*does not rise from -FS*"
}

check psrr_refuses_missing_wave {
    set folder [file join $scratch psrr_missing]
    file mkdir $folder
    write [file join $folder run.sp] $psrr_plan
    post_refuses psrr_post.tcl $folder "*cannot read*psrr_wave.txt*"
}

check psrr_refuses_garbled_wave {
    global cases
    foreach case {wave_garbled wave_ragged wave_empty} {
        set folder [file join $scratch psrr_$case]
        file mkdir $folder
        write [file join $folder run.sp] $psrr_plan
        file copy -force [file join $cases $case.txt] [file join $folder psrr_wave.txt]
        post_refuses psrr_post.tcl $folder "*psrr: failed: *"
    }
}

check psrr_refuses_deck_without_frequency {
    set folder [file join $scratch psrr_no_frequency]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.3u twindow=2u tguard=30n tsettle=50n tedge=2n tspan=0.2u\n"
    file copy -force [file join $scratch psrr_known psrr_wave.txt] $folder
    post_refuses psrr_post.tcl $folder "*the deck sets no .param ripple_hz*"
}

# a step before the window's end is refused
check psrr_refuses_step_inside_window {
    set folder [file join $scratch psrr_guard]
    file mkdir $folder
    write [file join $folder run.sp] [string map {tguard=30n tguard=-10n tsettle=50n tsettle=70n} $psrr_plan]
    file copy -force [file join $scratch psrr_known psrr_wave.txt] $folder
    post_refuses psrr_post.tcl $folder "*the step comes before the window's end*"
}

check psrr_refuses_wave_cut_short {
    set folder [file join $scratch psrr_cut]
    file mkdir $folder
    write [file join $folder run.sp] $psrr_plan
    set handle [open [file join $scratch psrr_known psrr_wave.txt]]
    set lines [lrange [split [read $handle] \n] 0 50000]
    close $handle
    write [file join $folder psrr_wave.txt] [join $lines \n]
    post_refuses psrr_post.tcl $folder "*the wave ends at*"
}

check psrr_refuses_ring_starting_late {
    set folder [psrr_case psrr_late 60e3 1e6 0.0 "" "" 0.28e-6]
    post_refuses psrr_post.tcl $folder "*ring B first runs at*"
}

# the fit itself: an offset, a drift and a tone of known amplitude, and a window too short
check tone_fit_known_amplitude {
    set times {}
    set values {}
    for {set index 0} {$index < 100} {incr index} {
        set time [expr {0.3e-6 + $index * 20e-9}]
        lappend times $time
        lappend values [expr {15e6 + 2e12 * $time + 4e4 * cos(2 * acos(-1) * 1e6 * $time + 0.7)}]
    }
    lassign [measure::tone_fit $times $values 1e6] amplitude floor
    near $amplitude 4e4 1.0 amplitude
    near $floor 0.0 1e-3 floor
    lassign [measure::tone_fit $times [lmap value $values {expr {2 * $value}}] 1e6] amplitude
    near $amplitude 8e4 2.0 "amplitude doubled"
    refuses {measure::tone_fit [lrange $times 0 20] [lrange $values 0 20] 1e6} "*less than one period*"
    refuses {measure::tone_fit $times [lrange $values 1 end] 1e6} "*8 or more samples*"
}

# four-cycle frequencies: a pattern of periods 10, 11, 9, 10 ns reads 100 MHz in every group
check group_frequencies_drop_the_pattern {
    set crossings {0.0}
    for {set index 0} {$index < 40} {incr index} {
        lappend crossings [expr {[lindex $crossings end] + 1e-9 * [lindex {10 11 9 10} [expr {$index % 4}]]}]
    }
    lassign [measure::group_frequencies $crossings 0.0 1.0] times frequencies
    if {[llength $frequencies] != 37} { error "[llength $frequencies] groups, want 37" }
    foreach frequency $frequencies {
        near $frequency 100e6 1.0 frequency
    }
    near [lindex $times 0] 20e-9 1e-15 "first group's middle"
    refuses {measure::group_frequencies [lrange $crossings 0 10] 0.0 1.0} "*too few for eight groups*"
    refuses {measure::group_frequencies $crossings 0.0 0.1e-6} "*too few for eight groups*"
}

finish psrr
