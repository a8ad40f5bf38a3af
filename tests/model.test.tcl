# Model bench measurement and fit tests
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $scripts spectrum.tcl]
source [file join $scripts model_fit.tcl]
source [file join $scripts model_bench.tcl]

# coherent sine with harmonics {order amplitude ...} and white noise of rms sigma
proc tone_codes {count cycles amplitude harmonics sigma seed} {
    expr {srand($seed)}
    set codes {}
    set two_pi [expr {2 * acos(-1)}]
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$two_pi * $cycles * $n / $count}]
        set value [expr {$amplitude * sin($x + 0.3)}]
        foreach {order level} $harmonics {
            set value [expr {$value + $level * sin($order * $x + 1.1)}]
        }
        if {$sigma > 0} {
            set value [expr {$value + $sigma * sqrt(-2.0 * log(1.0 - rand())) * cos($two_pi * rand())}]
        }
        lappend codes $value
    }
    return $codes
}

# spectrum: SNDR of a sine in white noise
# 16384 samples at 50 MS/s, a 10 MHz band of 3276 bins: the noise in the band is sigma^2 times
# the band's share of the 8192 bins, less the 9 bins of the tone's lobe and the 4 next to DC.
check spectrum_sndr_of_sine_in_noise {
    set codes [tone_codes 16384 523 10.0 {} 0.5 7]
    set result [spectrum::measure $codes 50.0 10.0 523]
    set bins [expr {3276 - 4 - 9}]
    set expected [expr {10 * log10(50.0 / (0.25 * $bins / 8192.0))}]
    near [dict get $result sndr_db] $expected 0.3 sndr_db
}

check spectrum_sndr_catches_double_noise {
    set codes [tone_codes 16384 523 10.0 {} [expr {0.5 * sqrt(2.0)}] 7]
    set result [spectrum::measure $codes 50.0 10.0 523]
    set bins [expr {3276 - 4 - 9}]
    set expected [expr {10 * log10(50.0 / (0.5 * $bins / 8192.0))}]
    near [dict get $result sndr_db] $expected 0.3 sndr_db
}

check spectrum_offset_is_not_noise {
    set codes [lmap code [tone_codes 8192 13 1.0 {3 0.001} 0.0 1] {expr {$code + 17.0}}]
    set result [spectrum::measure $codes 50.0 1.0 13]
    near [dict get $result sndr_db] 60.0 0.1 sndr_db
}

# spectrum: SFDR and harmonics, the larger in both orders
check spectrum_sfdr_of_third_harmonic {
    set result [spectrum::measure [tone_codes 8192 13 1.0 {3 0.001} 0.0 1] 50.0 1.0 13]
    near [dict get $result sfdr_db] 60.0 0.1 sfdr_db
    near [dict get [dict get $result harmonics] 3] -60.0 0.1 hd3
}

check spectrum_sfdr_takes_larger_second_first {
    set result [spectrum::measure [tone_codes 8192 13 1.0 {2 0.00316 3 0.001} 0.0 1] 50.0 1.0 13]
    near [dict get $result sfdr_db] 50.0 0.1 sfdr_db
    near [dict get [dict get $result harmonics] 2] -50.0 0.1 hd2
}

check spectrum_sfdr_takes_larger_third_first {
    set result [spectrum::measure [tone_codes 8192 13 1.0 {2 0.001 3 0.00316} 0.0 1] 50.0 1.0 13]
    near [dict get $result sfdr_db] 50.0 0.1 sfdr_db
    near [dict get [dict get $result harmonics] 3] -50.0 0.1 hd3
}

check spectrum_harmonic_out_of_band_is_not_a_spur {
    # the 15th harmonic of bin 13 lies in bin 195, past the 1 MHz band's 163 bins
    set result [spectrum::measure [tone_codes 8192 13 1.0 {3 0.001 15 0.1} 0.0 1] 50.0 1.0 13]
    near [dict get $result sfdr_db] 60.0 0.1 sfdr_db
}

# spectrum: inputs that must fail
check spectrum_refuses_wrong_bin {
    refuses {spectrum::measure [tone_codes 8192 13 1.0 {} 0.0 1] 50.0 1.0 14} {*largest bin is 13*}
}

check spectrum_refuses_odd_count {
    refuses {spectrum::measure [tone_codes 8000 13 1.0 {} 0.0 1] 50.0 1.0 13} {*not a power of two*}
}

check spectrum_refuses_missing_file {
    refuses {spectrum::read_codes [file join $scratch none.txt]} {*cannot read*}
}

check spectrum_refuses_empty_file {
    write [file join $scratch empty.txt] "\n\n"
    refuses {spectrum::read_codes [file join $scratch empty.txt]} {*no samples*}
}

check spectrum_refuses_garbled_file {
    write [file join $scratch garbled.txt] "3\n4\nx7\n5\n"
    refuses {spectrum::read_codes [file join $scratch garbled.txt]} {*line 3*not a number*}
}

check spectrum_command_fails_on_garbled_file {
    write [file join $scratch garbled.txt] "3\n4\nnan\n5\n"
    if {![catch {exec tclsh [file join $scripts spectrum.tcl] [file join $scratch garbled.txt] 50 1} output]} {
        error "passed: $output"
    }
    if {[string match "*sndr_db =*" $output]} {
        error "printed a figure: $output"
    }
}

check spectrum_command_prints_figures {
    set path [file join $scratch codes.txt]
    write $path [join [tone_codes 8192 13 1.0 {3 0.001} 0.0 1] \n]
    set output [exec tclsh [file join $scripts spectrum.tcl] $path 50 1 13]
    near [lindex [figures $output sndr_db] 0] 60.0 0.1 sndr_db
    near [lindex [figures $output sfdr_db] 0] 60.0 0.1 sfdr_db
}

# fits
check polyfit_known_cubic {
    set xs {10 15 20 25 30 35 40}
    set ys [lmap x $xs {expr {68.0 + 2.0 * ($x - 25) - 0.01 * ($x - 25) ** 2 + 0.0005 * ($x - 25) ** 3}}]
    lassign [model::polyfit $xs $ys 3 25] c0 c1 c2 c3
    near $c0 68.0 1e-9 c0
    near $c1 2.0 1e-9 c1
    near $c2 -0.01 1e-11 c2
    near $c3 0.0005 1e-12 c3
}

check polyfit_known_cubic_in_volts {
    set xs {-0.275 -0.2 -0.1 0.0 0.05 0.15 0.275}
    set ys [lmap x $xs {expr {34.4 + 83.7 * $x - 0.48 * $x ** 2 - 3.08 * $x ** 3}}]
    lassign [model::polyfit $xs $ys 3] c0 c1 c2 c3
    near $c0 34.4 1e-9 c0
    near $c1 83.7 1e-9 c1
    near $c2 -0.48 1e-8 c2
    near $c3 -3.08 1e-7 c3
    near [model::polyval [list $c0 $c1 $c2 $c3] 0.25] [expr {34.4 + 83.7 * 0.25 - 0.48 * 0.0625 - 3.08 * 0.015625}] 1e-9 value
}

check polyfit_refuses_too_few_points {
    refuses {model::polyfit {1 2 3} {1 2 3} 3} {*cannot fix*}
}

check polyfit_refuses_one_x {
    refuses {model::polyfit {2 2 2 2} {1 2 3 4} 1} {*do not fix*}
}

check polyfit_refuses_garbled_value {
    refuses {model::polyfit {1 2 3 4} {1 2 x 4} 1} {*'x' is not a number*}
}

check settling_tau_of_first_order_step_with_ripple {
    set times {}
    set values {}
    for {set n 0} {$n <= 2000} {incr n} {
        set time [expr {$n * 50e-12}]
        lappend times $time
        lappend values [expr {40.0 + 5.0 * (1 - exp(-$time / 12e-9)) + 0.3 * sin(2 * acos(-1) * $time / 14e-9)}]
    }
    near [model::settling_tau $times $values 0.0 98e-9 40.0 45.0] 12e-9 0.3e-9 tau
}

check settling_tau_of_falling_step {
    set times {}
    set values {}
    for {set n 0} {$n <= 2000} {incr n} {
        set time [expr {$n * 50e-12}]
        lappend times $time
        lappend values [expr {45.0 - 5.0 * (1 - exp(-$time / 20e-9))}]
    }
    near [model::settling_tau $times $values 0.0 100e-9 45.0 40.0] 20e-9 0.3e-9 tau
}

check window_mean_of_ramp {
    near [model::window_mean {0 1 2 3 4} {0 1 2 3 4} 1 3] 2.0 1e-12 mean
}

# bench: frequency over whole four-cycle groups, and the ring run's schedule
check window_frequency_of_pattern_repeating_every_four {
    # periods of 10.3, 9.7, 10.1 and 9.9 ns, mean 10 ns, from 5 ns on
    set crossings {}
    set time 5e-9
    for {set cycle 0} {$cycle < 14} {incr cycle} {
        lappend crossings $time
        set time [expr {$time + [lindex {10.3e-9 9.7e-9 10.1e-9 9.9e-9} [expr {$cycle % 4}]]}]
    }
    lassign [bench::window_frequency $crossings 0 95e-9] frequency first last
    near $frequency 100e6 1e-3 frequency
    near [expr {$last - $first}] 80e-9 1e-15 span
}

check window_frequency_refuses_three_cycles {
    refuses {bench::window_frequency {1e-8 2e-8 3e-8 4e-8} 0 1e-6} {*fewer than four cycles*}
}

proc converter {i0 g1 g3} {
    return [dict create CONV_I0_A_UA $i0 CONV_G1_A_UA_V $g1 CONV_G2_A_UA_V2 0.0 CONV_G3_A_UA_V3 [expr {-$g3}] \
        CONV_I0_B_UA $i0 CONV_G1_B_UA_V [expr {-$g1}] CONV_G2_B_UA_V2 0.0 CONV_G3_B_UA_V3 $g3]
}

check ring_schedule_levels_in_antiphase {
    set schedule [bench::ring_schedule [converter 34.4 83.7 3.1]]
    set levels [dict get $schedule levels]
    near [llength $levels] 5 0 levels
    set low [lindex $levels 0]
    near [dict get $low a] [expr {34.4 - 83.7 * 0.2625 + 3.1 * 0.2625 ** 3}] 1e-9 "ring A at -1.05 FS"
    near [dict get $low b] [expr {34.4 + 83.7 * 0.2625 - 3.1 * 0.2625 ** 3}] 1e-9 "ring B at -1.05 FS"
    near [dict get $low window] [expr {5.0 / (1.7e6 * [dict get $low a])}] 1e-15 window
    foreach level $levels {
        if {![dict get $level use_a] || ![dict get $level use_b]} {
            error "a level left out: $level"
        }
        if {[dict get $level to] <= [dict get $level from]} {
            error "a window ends before it starts: $level"
        }
    }
    near [dict get $schedule stop] [dict get [lindex $levels end] to] 1e-15 stop
}

check ring_schedule_leaves_out_a_stopped_ring {
    # 19 uA at mid-scale and 86 uA/V: ring A gets less than 15% of 19 uA at -1.05 FS
    set levels [dict get [bench::ring_schedule [converter 19.0 86.0 0.0]] levels]
    set low [lindex $levels 0]
    near [dict get $low use_a] 0 0 "ring A at -1.05 FS used"
    near [dict get $low a] 19.0 1e-9 "ring A's bench current there"
    near [dict get $low use_b] 1 0 "ring B at -1.05 FS used"
    near [dict get [lindex $levels end] use_b] 0 0 "ring B at +1.05 FS used"
}

check comparison_plan_keeps_180_ns_windows_at_tt {
    # 34.4 uA at mid-scale, 83.7 uA/V: 30.2 uA at 0.2 FS, eight cycles take 156 ns at 1.7 MHz/uA
    set plan [bench::comparison_plan [converter 34.4 83.7 3.1] 0.2]
    near [dict get $plan window] 180e-9 1e-15 window
    near [lindex [dict get $plan windows] 0 0] 0.621e-6 1e-12 "first window's start"
    near [lindex [dict get $plan windows] 0 1] 0.801e-6 1e-12 "first window's end"
    near [lindex [dict get $plan windows] 1 0] 0.921e-6 1e-12 "second window's start"
    near [dict get $plan stop] 1.101e-6 1e-12 stop
}

check comparison_plan_lengthens_windows_for_a_slow_ring {
    # 19 uA at mid-scale, 86 uA/V: 14.7 uA on the lower side at 0.2 FS, eight cycles take 320 ns
    set plan [bench::comparison_plan [converter 19.0 86.0 0.0] 0.2]
    near [dict get $plan window] [expr {8.0 / (1.7e6 * (19.0 - 86.0 * 0.05))}] 1e-15 window
    near [dict get $plan stop] [expr {0.501e-6 + 2 * (120e-9 + [dict get $plan window])}] 1e-12 stop
}

check comparison_plan_refuses_a_converter_without_current {
    refuses {bench::comparison_plan [converter 3.0 86.0 0.0] 0.2} {*no current*}
}

check comparison_sources_in_antiphase {
    set plan [bench::comparison_plan [converter 34.4 83.7 3.1] 0.2]
    set text [bench::comparison_source Vinp inp_src -1 0.025 $plan]
    near [regexp {0\.5u \{vcm\} 5\.01e-07 \{vcm-0\.025\} 8\.01e-07 \{vcm-0\.025\} 8\.02e-07 \{vcm\+0\.025\}\)$} $text] 1 0 "inp low, then high: $text"
    set text [bench::comparison_source Vinn inn_src 1 0.025 $plan]
    near [regexp {\{vcm\+0\.025\}.*\{vcm-0\.025\}\)$} $text] 1 0 "inn high, then low: $text"
}

# parameter file
proc good_params {} {
    set params [dict create]
    set value 1.5
    foreach name $model::names {
        dict set params $name $value
        set value [expr {$value + 1.0}]
    }
    dict set params SEED 3
    return $params
}

check params_read_back {
    set path [file join $scratch good.params]
    model::write_params $path [good_params]
    set params [model::read_params $path]
    near [dict get $params CONV_I0_A_UA] 1.5 0 first
    near [dict get $params SEED] 3 0 seed
    model::write_include [file join $scratch model_params.svh] $params
    set handle [open [file join $scratch model_params.svh]]
    set text [read $handle]
    close $handle
    if {![string match "*localparam real P_CONV_I0_A_UA = 1.5;*localparam int P_SEED = 3;*" $text]} {
        error "include reads: $text"
    }
}

check params_refuse_garbled_line {
    set path [file join $scratch garbled.params]
    model::write_params $path [good_params]
    set handle [open $path a]
    puts $handle "RING_F0_A_MHZ 68"
    close $handle
    refuses {model::read_params $path} {*is not NAME = VALUE*}
}

check params_refuse_garbled_value {
    set path [file join $scratch value.params]
    model::write_params $path [good_params]
    set text [string map {"NOISE_UV = 9.5" "NOISE_UV = 9.5e"} [read [set handle [open $path]]]]
    close $handle
    write $path $text
    refuses {model::read_params $path} {*NOISE_UV*not a number*}
}

check params_refuse_missing_name {
    set path [file join $scratch missing.params]
    write $path "CONV_I0_A_UA = 34\n"
    refuses {model::read_params $path} {*gives no*}
}

check params_refuse_unknown_and_twice {
    set path [file join $scratch twice.params]
    model::write_params $path [good_params]
    set handle [open $path a]
    puts $handle "SEED = 3"
    close $handle
    refuses {model::read_params $path} {*SEED given twice*}
    write $path "RING_SPEED = 3\n"
    refuses {model::read_params $path} {*unknown parameter RING_SPEED*}
}

check params_refuse_missing_file {
    refuses {model::read_params [file join $scratch none.params]} {*cannot read*}
}

finish model
