# Loop-gain measurement tests
source [file join [file dirname [file normalize [info script]]] harness.tcl]


# Run the post script on a folder: {exit output}
proc post {folder} {
    return [post_script loop_post.tcl $folder]
}

# complex helpers
proc add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc scale {a k} { list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}] }

# The loop: H = A / ((1 + s/p1)(1 + s/p2)) behind a 3 kohm driver, into 1.3 pF
proc loop_h {frequency gain} {
    set x1 [expr {$frequency / 3e4}]
    set x2 [expr {$frequency / 25e6}]
    return [measure::divide [list $gain 0] [list [expr {1 - $x1 * $x2}] [expr {$x1 + $x2}]]]
}
proc load_z {frequency} {
    return [list 0 [expr {-1.0 / (2 * acos(-1) * $frequency * 1.3e-12)}]]
}
set driver_z {3000 0}
proc true_gain {frequency gain} {
    global driver_z
    set zl [load_z $frequency]
    return [measure::multiply [loop_h $frequency $gain] [measure::divide $zl [add $driver_z $zl]]]
}

# Unity-gain frequency and margin of the true loop, by fixed-point iteration
proc exact_margins {gain} {
    set fu 1e7
    for {set step 0} {$step < 200} {incr step} {
        set fu [expr {$fu * [measure::magnitude [true_gain $fu $gain]] ** 0.5}]
    }
    return [list $fu [expr {180 + [measure::phase_deg [true_gain $fu $gain]]}]]
}

# Phasors of driver voltage, load voltage, current into driver and into load at one tone
proc injected {frequency gain kind} {
    global driver_z
    set h [loop_h $frequency $gain]
    set zl [load_z $frequency]
    set a [measure::divide $driver_z $zl]
    set one_h [add {1 0} $h]
    if {$kind eq "voltage"} {
        # 2 mV in series: load = Vi / (1 + H + a), driver = load - Vi
        set load [measure::divide {0.002 0} [add $one_h $a]]
        set drive [add $load {-0.002 0}]
        set into_load [measure::divide $load $zl]
        return [list $drive $load [scale $into_load -1] $into_load]
    }
    # 1 uA into the junction: v = Ii / ((1 + H) / Zs + 1 / Zl)
    set admittance [add [measure::divide $one_h $driver_z] [measure::divide {1 0} $zl]]
    set node [measure::divide {1e-6 0} $admittance]
    return [list $node $node [measure::divide [measure::multiply $node $one_h] $driver_z] [measure::divide $node $zl]]
}

# A run folder: ring A with gain_a, ring B with gain_b, the same at both ends
proc loop_folder {folder gain_a gain_b pair_rows {voltage_tones {}} {current_tones {}}} {
    file mkdir $folder
    if {$voltage_tones eq ""} {
        set voltage_tones {4e6 8e6 12e6 16e6 20e6 24e6 28e6 32e6 36e6 40e6 44e6 56e6 60e6}
        set current_tones {2e6 6e6 10e6 14e6 18e6 22e6 26e6 30e6 34e6 38e6 42e6 46e6 54e6 58e6 62e6}
    }
    set params ".param tfirst=0.5u tswitch=0.2u tmeas=0.5u vtone=2m itone=1u\n.param"
    set index 0
    foreach tone $voltage_tones { append params " vtone[incr index]=$tone" }
    append params "\n.param"
    set index 0
    foreach tone $current_tones { append params " itone[incr index]=$tone" }
    write [file join $folder run.sp] "$params\n"

    # every tone's phasors, columns 1 to 8
    set phasors {}
    foreach tone [concat $voltage_tones $current_tones] {
        set kind [expr {[lsearch -exact $voltage_tones $tone] >= 0 ? "voltage" : "current"}]
        lappend phasors [list $tone [concat [injected $tone $gain_a $kind] [injected $tone $gain_b $kind]]]
    }
    set handle [open [file join $folder loop_wave.txt] w]
    puts $handle "time ota_a join_a i_a sense_a ota_b join_b i_b sense_b"
    for {set time 0.0} {$time <= 1.75e-6} {set time [expr {$time + 0.25e-9}]} {
        set row [list $time 0.6 0.6 0 0 0.6 0.6 0 0]
        foreach entry $phasors {
            lassign $entry tone list
            set omega [expr {2 * acos(-1) * $tone * $time}]
            set c [expr {cos($omega)}]
            set s [expr {sin($omega)}]
            foreach column {1 2 3 4 5 6 7 8} phasor $list {
                lassign $phasor re im
                lset row $column [expr {[lindex $row $column] + $re * $c - $im * $s}]
            }
        }
        puts $handle [join $row " "]
    }
    close $handle
    write [file join $folder loop_pair.txt] "time a_plus_vds a_plus_vdss a_minus_vds a_minus_vdss b_plus_vds b_plus_vdss b_minus_vds b_minus_vdss\n$pair_rows"
}

# pair margins: A's minus device least at +FS, B's plus device least, swapped at -FS
set pair_rows ""
foreach time {0 0.4e-6 0.6e-6 0.9e-6 1.1e-6 1.3e-6 1.5e-6 1.7e-6} {
    if {$time < 1.0e-6} {
        append pair_rows "$time 0.40 0.10 0.30 0.10 0.25 0.11 0.35 0.11\n"
    } else {
        append pair_rows "$time 0.22 0.10 0.45 0.10 0.50 0.11 0.19 0.11\n"
    }
}

# measurement procedures
check middlebrook_recovers_the_loop {
    # T = 3 - 4j behind Zs / Zl = 0.5 + 0.2j: Tv = T (1 + a) + a, Ti = (1 + T + a) / a ... from H
    set a {0.5 0.2}
    set h {5.0 -3.0}
    set one_a [add {1 0} $a]
    set tv [add $h $a]
    set ti [measure::divide [add {1 0} $h] $a]
    set t [measure::combine_injections $tv $ti]
    set want [measure::divide $h $one_a]
    near [lindex $t 0] [lindex $want 0] 1e-12 "re T"
    near [lindex $t 1] [lindex $want 1] 1e-12 "im T"
    set ratio [measure::impedance_ratio $tv $ti]
    near [lindex $ratio 0] 0.5 1e-12 "re Zs/Zl"
    near [lindex $ratio 1] 0.2 1e-12 "im Zs/Zl"
}
check interpolation_follows_a_power_law {
    # 1 / f with phase -90 deg at both ends: exact on log scales
    set value [measure::interpolate_phasor 1e6 {0 -10} 4e6 {0 -2.5} 2e6]
    near [lindex $value 0] 0 1e-12 re
    near [lindex $value 1] -5 1e-9 im
    # phase through 180 deg the short way: 170 and -170 give 180 in the middle
    set value [measure::interpolate_phasor 1e6 [list [expr {cos(170 * acos(-1) / 180)}] [expr {sin(170 * acos(-1) / 180)}]] \
        4e6 [list [expr {cos(-170 * acos(-1) / 180)}] [expr {sin(-170 * acos(-1) / 180)}]] 2e6]
    near [lindex $value 0] -1 1e-9 "re across 180"
}
check interpolation_refuses_outside_or_reversed {
    refuses {measure::interpolate_phasor 1e6 {1 0} 2e6 {1 0} 3e6} "*does not lie between*"
    refuses {measure::interpolate_phasor 2e6 {1 0} 1e6 {1 0} 1.5e6} "*does not lie between*"
}
check window_rows_refuses_short_table {
    refuses {measure::window_rows {{0 1} {1e-9 2}} 0 1e-6} "*does not cover*"
}

# the post script on a loop with a known answer
check post_reads_true_margins {
    set folder [file join $scratch known]
    loop_folder $folder 300 150 $pair_rows
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    set ugf [figures $output ugf_mhz]
    set margin [figures $output pm_deg]
    near [llength $ugf] 4 0 "ugf count"
    foreach gain {300 150} index {0 1} {
        lassign [exact_margins $gain] fu pm
        foreach offset {0 2} {
            near [lindex $ugf [expr {$index + $offset}]] [expr {$fu / 1e6}] [expr {0.03 * $fu / 1e6}] "ugf $gain"
            near [lindex $margin [expr {$index + $offset}]] $pm 1.5 "margin $gain"
        }
    }
    # voltage injection alone reads a higher margin here; it is printed, not taken
    if {![regexp {loop A at \+FS: voltage injection alone would read \S+ MHz, (\S+) deg} $output -> alone]} {
        error "no voltage-only line: $output"
    }
    if {$alone < [lindex $margin 0] + 5} { error "voltage injection alone read $alone deg, not well above the truth" }
}
check post_takes_the_least_pair_margin_in_each_window {
    set margins [figures [lindex [post [file join $scratch known]] 1] pair_margin_v]
    near [llength $margins] 4 0 "count"
    near [lindex $margins 0] 0.20 1e-9 "A at +FS, minus device"
    near [lindex $margins 1] 0.14 1e-9 "B at +FS, plus device"
    near [lindex $margins 2] 0.12 1e-9 "A at -FS, plus device"
    near [lindex $margins 3] 0.08 1e-9 "B at -FS, minus device"
}
check post_refuses_missing_pair_file {
    set folder [file join $scratch no_pair]
    file mkdir $folder
    file copy -force [file join $scratch known run.sp] [file join $scratch known loop_wave.txt] $folder
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*cannot read*loop_pair.txt*" $output]} { error "exit $status: $output" }
}
check post_refuses_voltage_tone_outside_current_tones {
    set folder [file join $scratch outside]
    loop_folder $folder 300 150 $pair_rows {4e6 8e6 12e6} {6e6 10e6}
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*outside the current tones*" $output]} { error "exit $status: $output" }
}
check post_refuses_short_wave {
    set folder [file join $scratch short]
    file mkdir $folder
    write [file join $folder run.sp] ".param tfirst=0.5u tswitch=0.2u tmeas=0.5u vtone1=4meg vtone2=8meg itone1=2meg itone2=10meg\n"
    write [file join $folder loop_wave.txt] "time a b c d e f g h\n0 0.6 0.6 0 0 0.6 0.6 0 0\n1e-9 0.6 0.6 0 0 0.6 0.6 0 0\n"
    write [file join $folder loop_pair.txt] "time a b c d e f g h\n$pair_rows"
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*does not cover*" $output]} { error "exit $status: $output" }
}
check post_refuses_garbled_wave {
    set folder [file join $scratch garbled]
    file mkdir $folder
    file copy -force [file join $scratch known run.sp] [file join $scratch known loop_pair.txt] $folder
    write [file join $folder loop_wave.txt] "time a b c d e f g h\n0 0.6 0.6 0 0 0.6 0.6 0 x\n"
    lassign [post $folder] status output
    if {$status == 0 || ![string match "*not a number*" $output]} { error "exit $status: $output" }
}

finish loop
