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

# The deck's tones
set deck_voltage_tones {3e6 7e6 13e6 21e6 31e6}
set deck_current_tones {1e6 5e6 9e6 17e6 23e6 35e6}

# One run's wave: every tone's phasors (columns 1 to 8) times sign, plus extra lines {frequency
# {eight phasors}} that do not follow the tones' sign
proc wave_file {path voltage_tones current_tones gain_a gain_b sign extras} {
    set phasors {}
    foreach tone [concat $voltage_tones $current_tones] {
        set kind [expr {[lsearch -exact $voltage_tones $tone] >= 0 ? "voltage" : "current"}]
        set list {}
        foreach phasor [concat [injected $tone $gain_a $kind] [injected $tone $gain_b $kind]] {
            lappend list [scale $phasor $sign]
        }
        lappend phasors [list $tone $list]
    }
    set phasors [concat $phasors $extras]
    set handle [open $path w]
    puts $handle "time ota_a join_a i_a sense_a ota_b join_b i_b sense_b"
    for {set step 0} {$step <= 5600} {incr step} {
        set time [expr {$step * 0.5e-9}]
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
}

# Ring waves, 0.4 V sines at ring_a and ring_b Hz
proc ring_file {path ring_a ring_b} {
    set handle [open $path w]
    puts $handle "time ring_a ring_b"
    for {set step 0} {$step <= 28000} {incr step} {
        set time [expr {$step * 0.1e-9}]
        puts $handle [format "%.4e %.5f %.5f" $time [expr {0.4 * sin(2 * acos(-1) * $ring_a * $time)}] \
            [expr {0.4 * sin(2 * acos(-1) * $ring_b * $time)}]]
    }
    close $handle
}

# A run folder: ring A with gain_a, ring B with gain_b, the same at both ends; the inverted run
# with gains inverted_gains (default the same), extras in both runs, rings at ring_a and ring_b Hz
proc loop_folder {folder gain_a gain_b pair_rows args} {
    global deck_voltage_tones deck_current_tones
    set options [dict merge [dict create voltage_tones $deck_voltage_tones current_tones $deck_current_tones \
        inverted_gains [list $gain_a $gain_b] extras {} rings {60e6 96e6}] $args]
    set voltage_tones [dict get $options voltage_tones]
    set current_tones [dict get $options current_tones]
    file mkdir $folder
    set params ".param tfirst=0.5u tswitch=0.2u tmeas=1u vtone=1.5m itone=1u tonescale=1 tonesign=1\n.param"
    set index 0
    foreach tone $voltage_tones { append params " vtone[incr index]=$tone" }
    append params "\n.param"
    set index 0
    foreach tone $current_tones { append params " itone[incr index]=$tone" }
    write [file join $folder run.sp] "$params\n"
    set extras [dict get $options extras]
    wave_file [file join $folder loop_wave.txt] $voltage_tones $current_tones $gain_a $gain_b 1 $extras
    lassign [dict get $options inverted_gains] inverted_a inverted_b
    wave_file [file join $folder loop_wave_inverted.txt] $voltage_tones $current_tones $inverted_a $inverted_b -1 $extras
    ring_file [file join $folder loop_ring.txt] {*}[dict get $options rings]
    write [file join $folder loop_pair.txt] "time a_plus_vds a_plus_vdss a_minus_vds a_minus_vdss b_plus_vds b_plus_vdss b_minus_vds b_minus_vdss\n$pair_rows"
}

# A copy of a run folder with some files replaced or removed: {name text-or-empty}
proc variant {from name changes} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy -force $from $folder
    foreach {file text} $changes {
        if {$text eq ""} {
            file delete [file join $folder $file]
        } else {
            write [file join $folder $file] $text
        }
    }
    return $folder
}

# pair margins: A's minus device least at +FS, B's plus device least, swapped at -FS
set pair_rows ""
foreach time {0 0.4e-6 0.6e-6 0.9e-6 1.3e-6 1.5e-6 1.7e-6 2.0e-6 2.4e-6 2.7e-6} {
    if {$time < 1.6e-6} {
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
    # both runs alike: no half-difference
    foreach value [concat [figures $output pm_half_diff_deg] [figures $output ugf_half_diff_pct]] {
        near $value 0 1e-6 "half-difference"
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

# an even-order product on every tone, the same in both runs (a fifth of each signal,
# at 60 degrees): each run alone is thrown off, the mean reads the clean loop
check mean_removes_an_even_order_product {
    global deck_voltage_tones deck_current_tones
    set extras {}
    foreach tone [concat $deck_voltage_tones $deck_current_tones] {
        set kind [expr {[lsearch -exact $deck_voltage_tones $tone] >= 0 ? "voltage" : "current"}]
        set list {}
        foreach phasor [concat [injected $tone 300 $kind] [injected $tone 150 $kind]] {
            set size [expr {[measure::magnitude $phasor] / 5.0}]
            lappend list [list [expr {$size * 0.5}] [expr {$size * 0.866}]]
        }
        lappend extras [list $tone $list]
    }
    set folder [file join $scratch even]
    loop_folder $folder 300 150 $pair_rows extras $extras
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    set clean [lindex [post [file join $scratch known]] 1]
    foreach name {pm_deg ugf_mhz} {
        foreach got [figures $output $name] want [figures $clean $name] {
            near $got $want [expr {1e-4 * abs($want)}] "mean $name"
        }
    }
    set spread 0
    foreach value [figures $output pm_half_diff_deg] {
        set spread [expr {max($spread, abs($value))}]
    }
    if {$spread < 1.0} { error "the product moved each run by only $spread deg: [figures $output pm_half_diff_deg]" }
}

# ring A's inverted run with a loop gain of 150 against 300: the half-difference is half the gap
# between the two loops' margins, with its sign, and turns over with the order
check half_difference_sign_and_size {
    lassign [exact_margins 300] fu_high pm_high
    lassign [exact_margins 150] fu_low pm_low
    foreach name {high_first low_first} plain {300 150} inverted {150 300} sign {1 -1} {
        set folder [file join $scratch $name]
        loop_folder $folder $plain 150 $pair_rows inverted_gains [list $inverted 150]
        lassign [post $folder] status output
        if {$status} { error "exit $status: $output" }
        set pm [figures $output pm_half_diff_deg]
        set ugf [figures $output ugf_half_diff_pct]
        set mean_ugf [figures $output ugf_mhz]
        foreach index {0 2} {
            near [lindex $pm $index] [expr {$sign * ($pm_high - $pm_low) / 2.0}] 0.5 "$name: pm half-difference, ring A"
            set want [expr {50.0 * $sign * ($fu_high - $fu_low) / 1e6 / [lindex $mean_ugf $index]}]
            near [lindex $ugf $index] $want [expr {0.1 * abs($want)}] "$name: ugf half-difference, ring A"
        }
        foreach index {1 3} {
            near [lindex $pm $index] 0 1e-6 "$name: pm half-difference, ring B"
            near [lindex $ugf $index] 0 1e-6 "$name: ugf half-difference, ring B"
        }
    }
    if {$pm_high - $pm_low > -3} { error "the two loops' margins differ by too little to test: $pm_high, $pm_low" }
}

# a tone within a quarter of a bin of a multiple of a quarter of a ring's frequency is refused;
# 0.3 bin passes
check post_refuses_tone_on_quarter_ring_line {
    set known [file join $scratch known]
    # ring A at 84.4 MHz: its quarter at 21.1 MHz, 0.1 bin from the 21 MHz tone
    set folder [variant $known quarter_a {}]
    ring_file [file join $folder loop_ring.txt] 84.4e6 96e6
    post_refuses loop_post.tcl $folder "*21.000 MHz lies 0.10 bin from 1 times a quarter of ring A's 84.400 MHz at +FS*"
    # ring B at 17.4 MHz: three quarters at 13.05 MHz, 0.05 bin from the 13 MHz tone
    set folder [variant $known quarter_b {}]
    ring_file [file join $folder loop_ring.txt] 60e6 17.4e6
    post_refuses loop_post.tcl $folder "*13.000 MHz lies 0.05 bin from 3 times a quarter of ring B's 17.400 MHz at +FS*"
    # ring A at 85.2 MHz: the 21 MHz tone 0.3 bin from its quarter
    set folder [variant $known quarter_clear {}]
    ring_file [file join $folder loop_ring.txt] 85.2e6 96e6
    lassign [post $folder] status output
    if {$status} { error "exit $status: $output" }
    if {![regexp {ring A at \+FS: 85.200 MHz, tones at least 0.30 bin} $output]} { error "no clearance line: $output" }
}

check post_refuses_missing_inverted_run {
    set folder [variant [file join $scratch known] no_inverted {loop_wave_inverted.txt {}}]
    post_refuses loop_post.tcl $folder "*cannot read*loop_wave_inverted.txt*"
}
check post_refuses_garbled_inverted_run {
    set folder [variant [file join $scratch known] garbled_inverted \
        [list loop_wave_inverted.txt "time a b c d e f g h\n0 0.6 0.6 0 0 0.6 0.6 0 x\n"]]
    post_refuses loop_post.tcl $folder "*loop_wave_inverted.txt*not a number*"
}
check post_refuses_short_inverted_run {
    set folder [variant [file join $scratch known] short_inverted \
        [list loop_wave_inverted.txt "time a b c d e f g h\n0 0.6 0.6 0 0 0.6 0.6 0 0\n1e-9 0.6 0.6 0 0 0.6 0.6 0 0\n"]]
    post_refuses loop_post.tcl $folder "*does not cover*"
}
check post_refuses_a_second_run_not_inverted {
    set folder [variant [file join $scratch known] not_inverted {}]
    file copy -force [file join $folder loop_wave.txt] [file join $folder loop_wave_inverted.txt]
    post_refuses loop_post.tcl $folder "*inverted run's loop A voltage tone at 3.000 MHz is not inverted*"
}
check post_refuses_missing_ring_file {
    set folder [variant [file join $scratch known] no_ring {loop_ring.txt {}}]
    post_refuses loop_post.tcl $folder "*cannot read*loop_ring.txt*"
}
check post_refuses_missing_pair_file {
    set folder [variant [file join $scratch known] no_pair {loop_pair.txt {}}]
    post_refuses loop_post.tcl $folder "*cannot read*loop_pair.txt*"
}
check post_refuses_voltage_tone_outside_current_tones {
    set folder [file join $scratch outside]
    loop_folder $folder 300 150 $pair_rows voltage_tones {3e6 7e6 13e6} current_tones {5e6 9e6}
    post_refuses loop_post.tcl $folder "*outside the current tones*"
}
check post_refuses_short_wave {
    set folder [variant [file join $scratch known] short \
        [list loop_wave.txt "time a b c d e f g h\n0 0.6 0.6 0 0 0.6 0.6 0 0\n1e-9 0.6 0.6 0 0 0.6 0.6 0 0\n"]]
    post_refuses loop_post.tcl $folder "*does not cover*"
}
check post_refuses_garbled_wave {
    set folder [variant [file join $scratch known] garbled \
        [list loop_wave.txt "time a b c d e f g h\n0 0.6 0.6 0 0 0.6 0.6 0 x\n"]]
    post_refuses loop_post.tcl $folder "*loop_wave.txt*not a number*"
}

# the comparison of full and half tone amplitude
proc amplitude_log {folder values} {
    file mkdir $folder
    set text ""
    foreach {pm ugf} $values {
        append text "pm_deg = $pm\nugf_mhz = $ugf\npm_half_diff_deg = 0.1\nugf_half_diff_pct = -0.2\n"
    }
    write [file join $folder post.log] $text
}
proc compare {full half} {
    global scripts
    set code [catch {exec tclsh [file join $scripts loop_post.tcl] --compare $full $half 2>@1} output]
    return [list $code $output]
}
check compare_accepts_agreement_and_names_the_misses {
    set base [file join $scratch amplitude]
    amplitude_log [file join $base full spec loop ss_cold] {57 17.4 70 6.4 70.5 6.4 57.1 17.3}
    amplitude_log [file join $base half spec loop ss_cold_tonescale_0.5] {56.2 17.9 70.9 6.3 70 6.5 57.9 16.9}
    lassign [compare [file join $base full] [file join $base half]] code output
    if {$code} { error "refused: $output" }
    if {![string match "*loop A at +FS: pm  57.00 (+0.10) and  56.20 (+0.10) deg, change -0.80 deg*" $output]} { error $output }
    # 1.2 degrees at B +FS, then 3.5% at A -FS (each side of the bar)
    amplitude_log [file join $base half spec loop ss_cold_tonescale_0.5] {56.2 17.9 71.2 6.4 70.5 6.624 57.1 17.3}
    lassign [compare [file join $base full] [file join $base half]] code output
    if {!$code || ![string match "*disagree*at: ss_cold loop B +FS, ss_cold loop A -FS\n*" $output]} { error "exit $code: $output" }
}
check compare_refuses_missing_or_short_runs {
    set base [file join $scratch amplitude_missing]
    amplitude_log [file join $base full spec loop ff_hot] {60 19 71 10 71 10 60 19}
    file mkdir [file join $base half spec loop]
    lassign [compare [file join $base full] [file join $base half]] code output
    if {!$code || ![string match "*no half-amplitude run for ff_hot*" $output]} { error "exit $code: $output" }
    amplitude_log [file join $base half spec loop ff_hot_tonescale_0.5] {60 19 71 10}
    lassign [compare [file join $base full] [file join $base half]] code output
    if {!$code || ![string match "*holds 2 values of pm_deg, expected 4*" $output]} { error "exit $code: $output" }
    lassign [compare [file join $base nothing] [file join $base half]] code output
    if {!$code || ![string match "*no loop runs under*" $output]} { error "exit $code: $output" }
}

finish loop
