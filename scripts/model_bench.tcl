# Model bench
# Block runs at the corner, the model's fit, a separate transistor run to compare it with, and the
# model's spectrum. Prints sndr_db, sfdr_db and kf_error_pct (one for each ring).
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spectrum.tcl]
source [file join $here model_fit.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    # full scale, 0.25 V peak differential
    variable full_scale 0.25
    # the tone: -1 dBFS, 131 cycles in 65536 samples at 50 MS/s (99.945 kHz)
    variable samples 65536
    variable cycles 131
    variable rate_mhz 50.0
    variable band_mhz 1.0
    variable seed 1
    variable started [clock milliseconds]
    variable running {}
}

proc bench::say {text} {
    variable started
    puts [format "model: %5.1f s: %s" [expr {([clock milliseconds] - $started) / 1000.0}] $text]
    flush stdout
}

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run the bench through signoff"
    }
    return $::env($name)
}

# Run folder for one ngspice deck: the kit's models, one thread
proc bench::prepare {folder title body {lines {}}} {
    variable root
    file mkdir $folder
    set pdk [environment PDK_ROOT]/ihp-sg13g2/libs.tech/ngspice/osdi
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $handle "osdi $pdk/$model.osdi"
    }
    puts $handle "setcs sourcepath = ( \$sourcepath $root )"
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts $handle "* $title"
    puts $handle ".include [environment SIGNOFF_HEADER]"
    puts $handle ".include [environment SIGNOFF_NETLIST]"
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".include [file join $root benches $body]"
    puts $handle ".end"
    close $handle
}

# Start ngspice in the background; returns the pipe
proc bench::start {folder} {
    variable running
    set pipe [open [list | sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1; echo \$?"] r]
    dict set running $pipe [pid $pipe]
    return $pipe
}

# Stop the runs still going, by the id of their shell
proc bench::stop_all {} {
    variable running
    dict for {pipe shell} $running {
        catch {exec pkill -P $shell}
        catch {close $pipe}
    }
    set running {}
}

# Wait for a run and check its log
proc bench::finish {folder pipe} {
    variable running
    set status [string trim [read $pipe]]
    close $pipe
    dict unset running $pipe
    set log [file join $folder run.log]
    if {$status ne "0"} {
        error "ngspice in $folder ended with status $status (see $log)"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach pattern {{(?n)^Error} {(?in)timestep too small} {(?in)simulation\(s\) aborted} {(?n)^\s*[Ee]rror:}} {
        if {[regexp $pattern $text line]} {
            error "ngspice in $folder: [string trim $line] (see $log)"
        }
    }
    return $text
}

proc bench::simulate {folder} {
    return [finish $folder [start $folder]]
}

# A figure that an ngspice log echoed
proc bench::echoed {text name} {
    if {![regexp "(?n)^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "the log gives no $name"
    }
    return $value
}

# Converter sweep: cubic of each output against input
proc bench::fit_converter {folder} {
    set rows [measure::read_table [file join $folder conv_sweep.txt] 3]
    set inputs [measure::column $rows 0]
    if {[llength $inputs] != 111} {
        error "the converter sweep has [llength $inputs] points, not 111"
    }
    set params [dict create]
    foreach side {A B} column {1 2} {
        set currents [lmap value [measure::column $rows $column] {expr {$value * 1e6}}]
        lassign [model::polyfit $inputs $currents 3] i0 g1 g2 g3
        dict set params CONV_I0_${side}_UA $i0
        dict set params CONV_G1_${side}_UA_V $g1
        dict set params CONV_G2_${side}_UA_V2 $g2
        dict set params CONV_G3_${side}_UA_V3 $g3
        set worst 0.0
        foreach x $inputs y $currents {
            set worst [expr {max($worst, abs($y - [model::polyval [list $i0 $g1 $g2 $g3] $x]))}]
        }
        say [format "converter %s: I = %.4f %+.4f v %+.4f v^2 %+.4f v^3 uA, worst residual %.4f uA" \
            $side $i0 $g1 $g2 $g3 $worst]
    }
    return $params
}

# Converter current of one side at input x of full scale, uA
proc bench::converter_current {params side x} {
    variable full_scale
    set v [expr {$x * $full_scale}]
    return [model::polyval [list [dict get $params CONV_I0_${side}_UA] [dict get $params CONV_G1_${side}_UA_V] \
        [dict get $params CONV_G2_${side}_UA_V2] [dict get $params CONV_G3_${side}_UA_V3]] $v]
}

# Schedule of the ring run
# Both rings start at the mid-scale currents, which are measured at the end of the start-up. A
# quarter-scale step then gives the loops' settling, and the levels at -1.05, -0.5, +0.5 and +1.05
# full scale follow, each ring at its converter current. A window holds five cycles of the slower
# ring at 1.7 MHz/uA; every ring ran at 1.8 MHz/uA or more at every level at the three corners, so
# that four whole cycles fit. A level settles 100 ns, eleven or more of the loops' time constants
# (6.7 to 9.1 ns at the three corners).
# A converter that gives less than 15% of its mid-scale current at a level would stop the ring;
# that ring then runs at mid-scale there and the level is left out of its fit.
proc bench::ring_schedule {params} {
    set start 0.55e-6
    set step_length 100e-9
    set edge 1e-9
    set settle 100e-9
    foreach side {A B} {
        set middle($side) [converter_current $params $side 0.0]
        if {$middle($side) <= 0} {
            error "the converter gives no current at mid-scale"
        }
    }
    set levels {}
    foreach x {-1.05 -0.5 0.0 0.5 1.05} {
        set level [dict create x $x]
        set slower ""
        foreach side {A B} {
            set key [string tolower $side]
            set current [converter_current $params $side $x]
            if {$current >= 0.15 * $middle($side)} {
                dict set level $key $current
                dict set level use_$key 1
                set slower [expr {$slower eq "" ? $current : min($slower, $current)}]
            } else {
                dict set level $key $middle($side)
                dict set level use_$key 0
            }
        }
        if {$slower eq ""} {
            set slower [expr {min($middle(A), $middle(B))}]
        }
        dict set level window [expr {5.0 / (1.7e6 * $slower)}]
        lappend levels $level
    }
    set middle_level [lindex $levels 2]
    set step_a [converter_current $params A 0.25]
    set step_b [converter_current $params B 0.25]

    # points of the piecewise-linear bench currents
    set points_a [list 0 0 20e-9 [dict get $middle_level a] $start [dict get $middle_level a] [expr {$start + $edge}] $step_a]
    set points_b [list 0 0 20e-9 [dict get $middle_level b] $start [dict get $middle_level b] [expr {$start + $edge}] $step_b]
    set time [expr {$start + $step_length}]
    dict set middle_level from [expr {$start - [dict get $middle_level window]}]
    dict set middle_level to $start
    foreach index {0 1 3 4} {
        set level [lindex $levels $index]
        lappend points_a $time [lindex $points_a end] [expr {$time + $edge}] [dict get $level a]
        lappend points_b $time [lindex $points_b end] [expr {$time + $edge}] [dict get $level b]
        dict set level from [expr {$time + $edge + $settle}]
        set time [expr {$time + $edge + $settle + [dict get $level window]}]
        dict set level to $time
        lset levels $index $level
    }
    lset levels 2 $middle_level
    return [dict create levels $levels points_a $points_a points_b $points_b stop $time \
        step [dict create start $start stop [expr {$start + $step_length}] edge $edge \
            a [list [dict get $middle_level a] $step_a] b [list [dict get $middle_level b] $step_b]]]
}

proc bench::pwl {name node points} {
    set text "$name $node 0 pwl("
    foreach {time value} $points {
        append text [format " %.6g %.6gu" $time $value]
    }
    return "$text )"
}

# Frequency over whole four-cycle groups in a window, and the span of edges used
proc bench::window_frequency {crossings from to} {
    set inside {}
    foreach time $crossings {
        if {$time >= $from && $time <= $to} {
            lappend inside $time
        }
    }
    set periods [expr {4 * (([llength $inside] - 1) / 4)}]
    if {$periods < 4} {
        error [format "%d ring edges between %.4f and %.4f us, fewer than four cycles" \
            [llength $inside] [expr {$from * 1e6}] [expr {$to * 1e6}]]
    }
    set first [lindex $inside end-$periods]
    set last [lindex $inside end]
    return [list [expr {$periods / ($last - $first)}] $first $last]
}

# Ring run: each ring's frequency against its current, the loops' DC error and settling
proc bench::fit_rings {folder schedule} {
    set rows [measure::read_table [file join $folder rings_wave.txt] 5]
    set times [measure::column $rows 0]
    if {[lindex $times end] < [dict get $schedule stop] * 0.999} {
        error [format "the ring run ends at %.4f us, not %.4f" [expr {[lindex $times end] * 1e6}] [expr {[dict get $schedule stop] * 1e6}]]
    }
    set params [dict create]
    foreach side {A B} wave {1 2} copy {3 4} {
        set key [string tolower $side]
        set crossings [measure::rising_crossings $times [measure::column $rows $wave] 0.0 $measure::ring_hysteresis]
        set copies [lmap value [measure::column $rows $copy] {expr {$value * 1e6}}]
        set drives {}
        set inputs {}
        set frequencies {}
        set errors {}
        foreach level [dict get $schedule levels] {
            if {![dict get $level use_$key]} {
                say [format "ring %s at %+.2f FS: left out, the converter's current is below 15%% of mid-scale" $side [dict get $level x]]
                continue
            }
            lassign [window_frequency $crossings [dict get $level from] [dict get $level to]] frequency first last
            set input [dict get $level $key]
            set copy_mean [model::window_mean $times $copies $first $last]
            # the ring draws 2 I_MC - I_in: MS carries I_MC and RY the difference
            set drive [expr {2.0 * $copy_mean - $input}]
            lappend inputs $input
            lappend drives $drive
            lappend frequencies [expr {$frequency / 1e6}]
            lappend errors [expr {$copy_mean - $input}]
            say [format "ring %s at %+.2f FS: I_in %.3f uA, I_MC %.3f uA, %.4f MHz" $side [dict get $level x] \
                $input $copy_mean [expr {$frequency / 1e6}]]
        }

        # ring: cubic about mid-scale
        set middle [dict get [lindex [dict get $schedule levels] 2] $key]
        lassign [model::polyfit $drives $frequencies 3 $middle] f0 f1 f2 f3
        set worst 0.0
        foreach drive $drives frequency $frequencies {
            set worst [expr {max($worst, abs($frequency - [model::polyval [list $f0 $f1 $f2 $f3] $drive $middle]))}]
        }
        say [format "ring %s: f = %.4f %+.5f x %+.4g x^2 %+.4g x^3 MHz, x = I - %.3f uA, worst residual %.4f MHz" \
            $side $f0 $f1 $f2 $f3 $middle $worst]
        dict set params RING_I_MID_${side}_UA $middle
        dict set params RING_F0_${side}_MHZ $f0
        dict set params RING_F1_${side}_MHZ_UA $f1
        dict set params RING_F2_${side}_MHZ_UA2 $f2
        dict set params RING_F3_${side}_MHZ_UA3 $f3

        # loop: residual DC error, linear in the input
        lassign [model::polyfit $inputs $errors 1] error_ua error_gain
        dict set params LOOP_ERROR_${side}_UA $error_ua
        dict set params LOOP_GAIN_${side} $error_gain

        # loop: settling of I_MC after the quarter-scale step
        set step [dict get $schedule step]
        lassign [dict get $step $key] before target
        set start [dict get $step start]
        set stop [dict get $step stop]
        set middle_level [lindex [dict get $schedule levels] 2]
        set initial [model::window_mean $times $copies [dict get $middle_level from] $start]
        set final [model::window_mean $times $copies [expr {$stop - 40e-9}] $stop]
        set tau [model::settling_tau $times $copies $start $stop $initial $final [dict get $step edge]]
        dict set params LOOP_TAU_${side}_NS [expr {$tau * 1e9}]
        say [format "loop %s: I_MC = I_in %+.5f I_in %+.4f uA, settling %.2f ns (%.3f to %.3f uA)" \
            $side $error_gain $error_ua [expr {$tau * 1e9}] $initial $final]
    }
    return $params
}

# Schedule of the comparison run
# Mid-scale until 0.5 us, then the input x full scale below mid-scale, then x above it. Each level
# settles 120 ns and is measured over 180 ns (12 cycles at mid-scale at tt; at a tenth of full
# scale the two rings' figures differed by 1.4% at tt, run m1), or longer where eight cycles of the
# slower ring at 1.7 MHz/uA take longer, as where a slow corner and a low converter current meet.
proc bench::comparison_plan {params x} {
    set slower ""
    foreach side {A B} {
        foreach level [list [expr {-$x}] $x] {
            set current [converter_current $params $side $level]
            set slower [expr {$slower eq "" ? $current : min($slower, $current)}]
        }
    }
    if {$slower <= 0} {
        error [format "the converter gives no current at +-%.2f of full scale" $x]
    }
    set window [expr {max(180e-9, 8.0 / (1.7e6 * $slower))}]
    set settle 120e-9
    set first [expr {0.5e-6 + 1e-9}]
    set second [expr {$first + $settle + $window}]
    set stop [expr {$second + $settle + $window}]
    return [dict create window $window first $first second $second stop $stop \
        windows [list [list [expr {$first + $settle}] $second] [list [expr {$second + $settle}] $stop]]]
}

# One input's source for the comparison run: sign -1 goes below vcm first, +1 above it
proc bench::comparison_source {name node sign half plan} {
    set first [dict get $plan first]
    set second [dict get $plan second]
    return [format "%s %s 0 pwl(0 {vcm} 0.5u {vcm} %.6g {vcm%+g} %.6g {vcm%+g} %.6g {vcm%+g})" $name $node \
        $first [expr {$sign * $half}] $second [expr {$sign * $half}] [expr {$second + 1e-9}] [expr {-$sign * $half}]]
}

# Comparison run: frequency per microamp of converter current at mid-scale, each ring
proc bench::transistor_kf {folder windows} {
    set rows [measure::read_table [file join $folder channel_wave.txt] 5]
    set times [measure::column $rows 0]
    if {[lindex $times end] < [lindex $windows end end] * 0.999} {
        error "the comparison run ends early"
    }
    set result {}
    foreach side {A B} wave {1 2} current {3 4} {
        set crossings [measure::rising_crossings $times [measure::column $rows $wave] 0.0 $measure::ring_hysteresis]
        set currents [lmap value [measure::column $rows $current] {expr {$value * 1e6}}]
        set points {}
        foreach window $windows {
            lassign $window from to
            lassign [window_frequency $crossings $from $to] frequency first last
            lappend points [model::window_mean $times $currents $first $last] [expr {$frequency / 1e6}]
        }
        lassign $points low_current low_frequency high_current high_frequency
        set kf [expr {($high_frequency - $low_frequency) / ($high_current - $low_current)}]
        say [format "transistors, ring %s: %.4f MHz at %.3f uA, %.4f MHz at %.3f uA, %.5f MHz/uA" \
            $side $low_frequency $low_current $high_frequency $high_current $kf]
        lappend result $kf
    }
    return $result
}

# Compile the model with the run's parameters
proc bench::compile {folder define output} {
    variable root
    set sources {}
    foreach name {vi_conv_model loop_model ring_model ring_sampler channel_model channel_model_tb} {
        lappend sources [file join $root model $name.sv]
    }
    foreach name {phase_decode first_diff ring_sub vco_logic} {
        lappend sources [file join $root rtl $name.sv]
    }
    set options [list -g2012 -I $folder -o [file join $folder $output]]
    if {$define ne ""} {
        lappend options -D$define
    }
    # from the run folder, so that no other model_params.svh is found first
    set here [pwd]
    cd $folder
    set failed [catch {exec iverilog {*}$options {*}$sources 2>@1} message]
    cd $here
    if {$failed} {
        error "iverilog: $message"
    }
}

proc bench::main {} {
    variable full_scale
    variable samples
    variable cycles
    variable rate_mhz
    variable band_mhz
    variable seed
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    environment SIGNOFF_HEADER
    environment SIGNOFF_NETLIST
    say "corner $corner in $folder"

    # converter
    set conv [file join $folder conv]
    prepare $conv "model block run at $corner: converter" model_conv.sp
    simulate $conv
    set params [fit_converter $conv]

    # comparison run: inputs at mid-scale, then a fifth of full scale below and above it
    set delta [expr {0.2 * $full_scale}]
    set plan [comparison_plan $params [expr {$delta / $full_scale}]]
    set windows [dict get $plan windows]
    set comparison [file join $folder comparison]
    prepare $comparison "model comparison at $corner: converter, loops and ring core" model_channel.sp [list \
        [format ".param tstop=%.6g vcm=0.2" [dict get $plan stop]] \
        [comparison_source Vinp inp_src -1 [expr {$delta / 2}] $plan] \
        [comparison_source Vinn inn_src 1 [expr {$delta / 2}] $plan]]
    say [format "comparison run started (bias, converter, loops, ring core), %.3f us, windows of %.0f ns" \
        [expr {[dict get $plan stop] * 1e6}] [expr {[dict get $plan window] * 1e9}]]
    set comparison_pipe [start $comparison]

    # rings with their loops
    set schedule [ring_schedule $params]
    set rings [file join $folder rings]
    prepare $rings "model block run at $corner: rings and loops" model_rings.sp [list \
        [format ".param tstop=%.6g" [dict get $schedule stop]] \
        [pwl Iin_a ya [dict get $schedule points_a]] \
        [pwl Iin_b yb [dict get $schedule points_b]]]
    say [format "ring run started, %.3f us" [expr {[dict get $schedule stop] * 1e6}]]
    set rings_pipe [start $rings]

    # noise: the noise bench's measurement, the converter's and loops' devices
    # The supply loads' length is scaled from the noise bench's 1428.6 um for 34.4 uA at tt.
    set middle [expr {([converter_current $params A 0.0] + [converter_current $params B 0.0]) / 2.0}]
    set noise [file join $folder noise]
    prepare $noise "model block run at $corner: input-referred noise" model_noise.sp \
        [list [format ".param lload=%.1fu" [expr {1428.6 * 34.4 / $middle}]]]
    simulate $noise
    if {[catch {exec tclsh [file join $bench::root scripts noise_post.tcl] $noise 2>@1} output]} {
        error "the noise measurement failed: $output"
    }
    dict set params NOISE_UV [echoed $output vin_uv]
    say [format "noise: %.2f uV in 1 MHz" [dict get $params NOISE_UV]]
    set kick [file join $folder kick]
    prepare $kick "model block run at $corner: saff front end's charge per edge" model_kick.sp
    set log [simulate $kick]
    # Each of a ring's 11 samplers holds one input high and one low, so the charge per edge is
    # the mean of the two states; drawn from VR is the negative of what returns to it.
    set rise [expr {-11.0 * ([echoed $log kick_rise_high_fc] + [echoed $log kick_rise_low_fc]) / 2.0}]
    set fall [expr {-11.0 * ([echoed $log kick_fall_high_fc] + [echoed $log kick_fall_low_fc]) / 2.0}]
    dict set params KICK_RISE_FC $rise
    dict set params KICK_FALL_FC $fall
    say [format "samplers' charge drawn from VR per ring: %.4f fC after a rising edge, %.4f fC after a falling edge" $rise $fall]

    # clock to Q as the saff bench gives it; the logic registers half a period later
    dict set params CLK_TO_Q_NS 1.5
    dict set params SEED $seed

    finish $rings $rings_pipe
    say "ring run done"
    set params [dict merge $params [fit_rings $rings $schedule]]

    # parameters: written, read back, given to the model
    set parameter_file [file join $folder model.params]
    model::write_params $parameter_file $params
    set params [model::read_params $parameter_file]
    model::write_include [file join $folder model_params.svh] $params
    compile $folder "" model_sine.vvp
    compile $folder LEVELS model_levels.vvp
    say "model compiled with $parameter_file"

    # the model at the comparison's inputs
    set levels [file join $folder model_levels.txt]
    exec vvp -n [file join $folder model_levels.vvp] +out=$levels +levels=3 +level0=0 \
        +level1=[expr {-$delta}] +level2=$delta +settle_us=2 +window_us=20 2>@1
    set rows [measure::read_table $levels 5]
    set model_kf {}
    foreach column {1 2} current {3 4} side {A B} {
        set frequencies [measure::column $rows $column]
        set currents [measure::column $rows $current]
        set kf [expr {([lindex $frequencies 2] - [lindex $frequencies 1]) / ([lindex $currents 2] - [lindex $currents 1])}]
        say [format "model, ring %s: %.5f MHz/uA" $side $kf]
        lappend model_kf $kf
    }

    # transistors
    finish $comparison $comparison_pipe
    say "comparison run done"
    set transistor_kf [transistor_kf $comparison $windows]

    # the model's sine
    set amplitude [expr {$full_scale * 10 ** (-1 / 20.0)}]
    set codes [file join $folder model_codes.txt]
    say [format "model sine: %.4f V peak, %.3f kHz, %d samples" $amplitude [expr {$rate_mhz * 1e3 * $cycles / $samples}] $samples]
    exec vvp -n [file join $folder model_sine.vvp] +out=$codes +samples=$samples +cycles=$cycles \
        +amplitude_v=$amplitude +settle_samples=200 2>@1
    set result [spectrum::measure [spectrum::read_codes $codes] $rate_mhz $band_mhz $cycles]
    foreach {order level} [dict get $result harmonics] {
        say [format "harmonic %d at %.1f dBc" $order $level]
    }

    # figures
    measure::figure sndr_db [dict get $result sndr_db]
    measure::figure sfdr_db [dict get $result sfdr_db]
    foreach model $model_kf transistors $transistor_kf {
        measure::figure kf_error_pct [expr {100.0 * abs($model - $transistors) / abs($transistors)}]
    }
    say "done"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch bench::main message]} {
        bench::stop_all
        puts stderr "model: failed: $message"
        puts "model: failed: $message"
        exit 1
    }
    exit 0
}
