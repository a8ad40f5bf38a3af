# Round-trip counter post-script tests
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# Counter waves: ring phase 0 at a fixed frequency, C on its rises and D on its falls, each bit
# an ideal step a set delay after the edge; skip names a rise whose count is lost.
proc counter_waves {path frequency delays_c delays_d {skip -1}} {
    set handle [open $path w]
    puts $handle "time ring_a c0_a c1_a d0_a d1_a ring_b c0_b c1_b d0_b d1_b"
    set period [expr {1.0 / $frequency}]
    set step 25e-12
    for {set time 0.0} {$time <= 0.5e-6} {set time [expr {$time + $step}]} {
        set line [format "%.6e" $time]
        foreach delay_c $delays_c delay_d $delays_d {
            set ring [expr {sin(2 * acos(-1) * $time / $period)}]
            # rises at whole periods, falls half a period later
            set count [expr {int(floor(($time - $delay_c) / $period)) + 1}]
            if {$skip >= 0 && $count > $skip} {
                incr count -1
            }
            set held [expr {int(floor(($time - $delay_d - $period / 2) / $period)) + 1}]
            if {$skip >= 0 && $held > $skip} {
                incr held -1
            }
            append line [format " %.4f %d %d %d %d" $ring \
                [expr {$count % 2 ? 1 : -1}] [expr {($count / 2) % 2 ? 1 : -1}] \
                [expr {$held % 2 ? 1 : -1}] [expr {($held / 2) % 2 ? 1 : -1}]]
        }
        puts $handle $line
    }
    close $handle
}

proc counter_folder {name frequency delays_c delays_d {skip -1} {read_c 5} {read_d 12}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.2u tdwell=0.15u tmeas=0.1u nlevels=3\n.param read_c_from=$read_c read_d_from=$read_d\n"
    counter_waves [file join $folder counter_wave.txt] $frequency $delays_c $delays_d $skip
    return $folder
}

# 100 MHz: a step is 0.714 ns; C 1 ns late is 1.4 steps, D 2 ns late is 2.8 steps
# The post's margin on a counter folder made by counter_folder with the given arguments
proc expect_margin {want args} {
    set folder [counter_folder {*}$args]
    lassign [post_script counter_post.tcl $folder] status output
    if {$status != 0} { error $output }
    near [figures $output margin_steps] $want 0.05 "margin"
}

check counter_known_margin_ring_a_worst {
    set folder [counter_folder worst_a 100e6 {1e-9 0.5e-9} {2e-9 1e-9}]
    lassign [post_script counter_post.tcl $folder] status output
    if {$status != 0} { error $output }
    near [figures $output margin_steps] 2.2 0.05 "margin"
    near [figures $output top_ratio] 1.0 0.001 "top ratio"
}

check counter_known_margin_ring_b_worst {
    expect_margin 1.5 worst_b 100e6 {0.5e-9 1e-9} {1e-9 2.5e-9}
}

check counter_c_worst {
    expect_margin 0.8 worst_c 100e6 {3e-9 0.5e-9} {0.5e-9 0.5e-9}
}

# Windows read from 7 and 14: a bit that changes 0.7 step after its edge is read up to 0.7 step
# before it changes again, while 2.8 steps late leaves 4.2 steps before the window
check counter_early_change_ring_a {
    expect_margin 0.7 early_a 100e6 {0.5e-9 2e-9} {2e-9 2e-9} -1 7 14
}

check counter_early_change_ring_b {
    expect_margin 0.7 early_b 100e6 {2e-9 0.5e-9} {2e-9 2e-9} -1 7 14
}

check counter_early_change_d {
    expect_margin 0.7 early_d 100e6 {2e-9 2e-9} {2e-9 0.5e-9} -1 7 14
}

check counter_refuses_missed_count {
    post_refuses counter_post.tcl [counter_folder missed 100e6 {1e-9 1e-9} {1e-9 1e-9} 15] "*bit 0 changed*"
}

# A bit a whole period late cannot be told from an earlier count, since the counter has no reset;
# a bit 6 ns late at 100 MHz is 8.4 steps late, past the read window.
check counter_late_bit_negative_margin {
    expect_margin -3.4 late 100e6 {1e-9 6e-9} {1e-9 1e-9}
}

check counter_refuses_missing_wave {
    set folder [file join $scratch missing]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.2u tdwell=0.15u tmeas=0.1u nlevels=3\n.param read_c_from=5 read_d_from=12\n"
    post_refuses counter_post.tcl $folder "*counter_wave.txt*"
}

check counter_refuses_garbled_wave {
    set folder [file join $scratch garbled]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.2u tdwell=0.15u tmeas=0.1u nlevels=3\n.param read_c_from=5 read_d_from=12\n"
    file copy -force [file join $cases wave_garbled.txt] [file join $folder counter_wave.txt]
    post_refuses counter_post.tcl $folder "*counter*"
}

check counter_refuses_missing_window_param {
    set folder [counter_folder no_window 100e6 {1e-9 1e-9} {1e-9 1e-9}]
    write [file join $folder run.sp] ".param tstart=0.2u tdwell=0.15u tmeas=0.1u nlevels=3\n"
    post_refuses counter_post.tcl $folder "*read_c_from*"
}

# The counter bench judges the decoder's read windows: its parameters must be those of the logic
check counter_bench_windows_match_the_decoder {
    set root [file join [file dirname [file normalize [info script]]] ..]
    set params [measure::deck_params [file join $root benches counter.sp]]
    set handle [open [file join $root rtl phase_decode.sv]]
    set rtl [read $handle]
    close $handle
    if {![regexp {since_rise >= 4'd(\d+) && since_rise <= 4'd(\d+)\) \? count_c} $rtl -> c_from c_to]} {
        error "no C window in phase_decode.sv"
    }
    near [dict get $params read_c_from] $c_from 0 "read_c_from"
    # D is read from the step after C's window closes
    near [dict get $params read_d_from] [expr {$c_to + 1}] 0 "read_d_from"
}

finish counter
