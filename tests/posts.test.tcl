# Bench post-script tests
set here [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
set cases [file join $here cases]
source [file join $scripts measure.tcl]

set passed 0
set failed 0
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] posts_test_[pid]]
file mkdir $scratch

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

proc near {got want tolerance what} {
    if {abs($got - $want) > $tolerance} {
        error "$what got $got, want $want within $tolerance"
    }
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run a post script on a folder: {exit output}
proc post {script folder} {
    global scripts
    set code [catch {exec tclsh [file join $scripts $script] $folder 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        return [list $status $output]
    }
    return [list 0 $output]
}

# The figures a post script printed
proc figures {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# Differential ring waves at set frequencies, level by level
proc ring_waves {path levels start dwell frequencies_a frequencies_b} {
    set handle [open $path w]
    puts $handle "time ring_a ring_b"
    set phase_a 0.0
    set phase_b 0.0
    set step 20e-12
    set stop [expr {$start + ($levels - 1) * $dwell}]
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        set level [expr {$time <= $start ? 0 : int(ceil(($time - $start) / $dwell))}]
        set phase_a [expr {$phase_a + $step * [lindex $frequencies_a $level]}]
        set phase_b [expr {$phase_b + $step * [lindex $frequencies_b $level]}]
        puts $handle [format "%.6e %.5f %.5f" $time [expr {sin(2 * acos(-1) * $phase_a)}] [expr {sin(2 * acos(-1) * $phase_b)}]]
    }
    close $handle
}

# tuning curve: ring A bends up by 0.5 MHz at level 6, ring B is straight
check tcnl_known_bow {
    set folder [file join $scratch tcnl]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.3u tdwell=0.2u tmeas=0.15u nlevels=5\n.param vfs=0.25\n"
    set ring_a {40e6 55e6 70e6 85.5e6 100e6}
    set ring_b {100e6 85e6 70e6 55e6 40e6}
    ring_waves [file join $folder tcnl_wave.txt] 5 0.3e-6 0.2e-6 $ring_a $ring_b
    lassign [post tcnl_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    # A - B spans 120 MHz, level 3 lies 0.5 MHz off the line: 0.4167%
    near [lindex [figures $output nl_pct] 0] [expr {100 * 0.5 / 120}] 0.005 nl_pct
    set minimum [figures $output fmin_mhz]
    set maximum [figures $output fmax_mhz]
    near [llength $minimum] 2 0 "fmin count"
    near [lindex $minimum 0] 40 0.01 "ring A fmin"
    near [lindex $maximum 1] 100 0.01 "ring B fmax"
}
check tcnl_refuses_missing_wave {
    set folder [file join $scratch tcnl_missing]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.3u tdwell=0.2u tmeas=0.15u nlevels=5 vfs=0.25\n"
    lassign [post tcnl_post.tcl $folder] status output
    if {$status == 0} { error "passed without a wave file: $output" }
}
check tcnl_refuses_deck_without_plan {
    set folder [file join $scratch tcnl_plan]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.3u\n"
    file copy -force [file join $scratch tcnl tcnl_wave.txt] $folder
    lassign [post tcnl_post.tcl $folder] status output
    if {$status == 0 || ![string match "*no .param tdwell*" $output]} { error "exit $status: $output" }
}

# steps: three levels of codes, the middle one 0.2 LSB above the line
check steps_known_error {
    set folder [file join $scratch steps]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.2u tdwell=100n nlevels=3 nsettle=2 nmean=3\n"
    set lines "# time_ns valid ovr d s adv_a adv_b pos_a pos_b\n"
    foreach {level codes} {0 {9 9 -10 -10 -10} 1 {0 5 0 1 0} 2 {-9 0 10 10 10}} {
        set index 0
        foreach code $codes {
            set time [expr {100 + $level * 100 + 10 + 20 * $index}]
            append lines "$time 1 0 $code 40 20 20 0 0\n"
            incr index
        }
    }
    write [file join $folder codes.txt] $lines
    lassign [post steps_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    # means -10, 1/3, 10: line 0, span 20 LSB, error 1/3 LSB = 1.667%
    near [lindex [figures $output error_pct_fs] 0] [expr {100.0 / 3 / 20}] 1e-4 error_pct_fs
    near [lindex [figures $output quant_bound_pct] 0] 1.25 1e-6 quant_bound_pct
}
check steps_refuses_invalid_sample {
    set folder [file join $scratch steps_invalid]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.2u tdwell=100n nlevels=3 nsettle=2 nmean=3\n"
    write [file join $folder codes.txt] "150 0 0 3 40 20 20 0 0\n"
    lassign [post steps_post.tcl $folder] status output
    if {$status == 0 || ![string match "*not valid*" $output]} { error "exit $status: $output" }
}
check steps_refuses_garbled_codes {
    set folder [file join $scratch steps_garbled]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.2u tdwell=100n nlevels=3 nsettle=2 nmean=3\n"
    write [file join $folder codes.txt] "150 1 0 x 40 20 20 0 0\n"
    lassign [post steps_post.tcl $folder] status output
    if {$status == 0} { error "passed on a garbled code" }
}

# noise: contributions grouped by block, squares added
check noise_groups_blocks {
    set folder [file join $scratch noise]
    file mkdir $folder
    file copy -force [file join $cases noise_run.log] [file join $folder run.log]
    lassign [post noise_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    if {![regexp {contributor xdut.xconv\s+(\S+) uV} $output -> converter]} { error "no converter line: $output" }
    # device totals, not their sources: 31 and 42 uV
    near $converter [expr {hypot(31, 42)}] 0.01 "converter 31 and 42 uV"
    if {![regexp {contributor xdut.xloopa\s+(\S+) uV} $output -> loop]} { error "no loop line: $output" }
    near $loop [expr {hypot(13, 9)}] 0.01 "loop 13 and 9 uV"
    if {![regexp {contributor xdut.xrings.xcore\s+(\S+) uV rms, input-referred, not counted} $output -> ring]} { error "ring not listed apart: $output" }
    near $ring 91.0 0.01 "ring inverter"
    set first [lindex [regexp -inline -line {^contributor (\S+)} $output] 1]
    if {$first ne "xdut.xrings.xcore"} { error "largest listed first is $first" }
    # converter, loop and starving device totals; the ring's 91 uV left out
    near [lindex [figures $output vin_uv] 0] [expr {sqrt(31 ** 2 + 42 ** 2 + 13 ** 2 + 9 ** 2 + 21 ** 2)}] 0.01 vin_uv
}
check noise_refuses_log_without_total {
    set folder [file join $scratch noise_empty]
    file mkdir $folder
    write [file join $folder run.log] "Circuit: noise\n"
    lassign [post noise_post.tcl $folder] status output
    if {$status == 0} { error "passed without a total" }
}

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
    lassign [post startup_post.tcl $folder] status output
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
check startup_refuses_ring_still_drifting {
    # 20 MHz exp(-t / 1 us) is still 1.5 MHz off at the end of a 1.5 us run
    set folder [file join $scratch startup_drift]
    file mkdir $folder
    set glide {{time} {expr {50e6 + 20e6 * exp(-$time / 1e-6)}}}
    startup_waves $folder $glide $glide
    lassign [post startup_post.tcl $folder] status output
    if {$status == 0 || ![string match "*still drifts*" $output]} { error "exit $status: $output" }
}
check startup_refuses_dead_ring {
    set folder [file join $scratch startup_dead]
    file mkdir $folder
    write [file join $folder run.sp] ".param tramp=50n\n"
    foreach state {cold dead} {
        write [file join $folder startup_$state.txt] "time ring_a ring_b\n0 -0.5 -0.5\n1e-6 -0.5 -0.5\n"
    }
    lassign [post startup_post.tcl $folder] status output
    if {$status == 0} { error "passed with rings that never ran" }
}

if {![info exists ::env(KEEP)]} { file delete -force $scratch }
puts "posts: $passed passed, $failed failed"
exit [expr {$failed > 0}]
