# Tuning-curve nonlinearity
source [file join [file dirname [info script]] measure.tcl]

measure::main tcnl {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]

    # windows: given, or the long or short set as the deck picks them by its supply
    if {![dict exists $params tmeas]} {
        lassign [measure::require $params vdd vdd_long] supply long_below
        set set [expr {$supply < $long_below ? "long" : "short"}]
        foreach name {tmeas tmeas_near tmeas_end} {
            dict set params $name [lindex [measure::require $params ${name}_$set] 0]
        }
    }
    lassign [measure::require $params tstart tsettle tmeas tmeas_near tmeas_end tedge nlevels vfs] \
        start settle window near_window end_window edge levels full_scale
    set levels [expr {int($levels)}]
    set rows [measure::read_table [file join $folder tcnl_wave.txt] 3]
    set times [measure::column $rows 0]
    set crossings_a [measure::rising_crossings $times [measure::column $rows 1] 0.0 $measure::ring_hysteresis]
    set crossings_b [measure::rising_crossings $times [measure::column $rows 2] 0.0 $measure::ring_hysteresis]

    # both rings run before the first level
    foreach ring {A B} crossings [list $crossings_a $crossings_b] {
        if {[llength $crossings] == 0 || [lindex $crossings 0] > $start - $settle} {
            set first [expr {[llength $crossings] ? [format "%.3f us" [expr {[lindex $crossings 0] * 1e6}]] : "never"}]
            error "ring $ring first runs at $first, less than [expr {$settle * 1e6}] us before the first level"
        }
    }

    # ring frequencies per level, whole window and each half
    # The round-trip counter's state repeats every four ring cycles, and so does its ripple.
    set inputs {}
    foreach part {all first second} {
        set ring_a($part) {}
        set ring_b($part) {}
        set difference($part) {}
    }
    set level_start $start
    for {set level 0} {$level < $levels} {incr level} {
        set length $window
        if {$level == 1 || $level == $levels - 2} {
            set length $near_window
        }
        if {$level == 0 || $level == $levels - 1} {
            set length $end_window
        }
        set from [expr {$level_start + $edge + $settle}]
        set stop [expr {$from + $length}]
        set input [expr {-$full_scale + 2.0 * $full_scale * $level / ($levels - 1)}]
        lappend inputs $input
        set fits_a [measure::level_fit $crossings_a $from $stop]
        set fits_b [measure::level_fit $crossings_b $from $stop]
        foreach part {all first second} fa $fits_a fb $fits_b {
            lappend ring_a($part) $fa
            lappend ring_b($part) $fb
            lappend difference($part) [expr {$fa - $fb}]
        }
        puts [format "level %d: input %+.4f V, ring A %.4f MHz (halves %.4f, %.4f), ring B %.4f MHz (halves %.4f, %.4f)" \
            $level $input {*}[lmap f [concat $fits_a $fits_b] {expr {$f / 1e6}}]]
        set level_start $stop
    }
    if {abs($level_start - [lindex $times end]) > $edge} {
        error [format "the wave ends at %.4f us, the levels at %.4f us" [expr {[lindex $times end] * 1e6}] [expr {$level_start * 1e6}]]
    }

    # two-point corrected difference, whole windows and each half
    lassign [measure::endpoint_deviation $inputs $difference(all)] percent worst
    set first [measure::endpoint_residuals $inputs $difference(first)]
    set second [measure::endpoint_residuals $inputs $difference(second)]
    set resolution 0.0
    foreach a $first b $second {
        set resolution [expr {max($resolution, abs($a - $b))}]
    }
    puts "worst level: $worst"
    puts "deviation of each level from the first halves, percent of span: [lmap value $first {format %+.4f $value}]"
    puts "deviation of each level from the second halves, percent of span: [lmap value $second {format %+.4f $value}]"
    measure::figure nl_pct $percent
    measure::figure nl_first_pct [tcl::mathfunc::max {*}[lmap value $first {expr {abs($value)}}]]
    measure::figure nl_second_pct [tcl::mathfunc::max {*}[lmap value $second {expr {abs($value)}}]]
    # Resolution: the largest change of one level's deviation between the halves of its window.
    measure::figure resolution_pct $resolution
    foreach ring [list $ring_a(all) $ring_b(all)] {
        measure::figure fmin_mhz [expr {[tcl::mathfunc::min {*}$ring] / 1e6}]
        measure::figure fmax_mhz [expr {[tcl::mathfunc::max {*}$ring] / 1e6}]
    }
}
