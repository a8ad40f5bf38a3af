# Tuning-curve nonlinearity
source [file join [file dirname [info script]] measure.tcl]

measure::main tcnl {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tstart tdwell tmeas nlevels vfs] start dwell window levels full_scale
    set rows [measure::read_table [file join $folder tcnl_wave.txt] 3]
    set times [measure::column $rows 0]

    # ring frequencies per level
    set crossings_a [measure::rising_crossings $times [measure::column $rows 1] 0.0]
    set crossings_b [measure::rising_crossings $times [measure::column $rows 2] 0.0]
    set inputs {}
    set ring_a {}
    set ring_b {}
    set difference {}
    for {set level 0} {$level < int($levels)} {incr level} {
        set stop [expr {$start + $level * $dwell}]
        set from [expr {$stop - $window}]
        set input [expr {-$full_scale + 2.0 * $full_scale * $level / ($levels - 1)}]
        # the round-trip counter's state repeats every four ring cycles, and so does its ripple
        set fa [measure::window_frequency $crossings_a $from $stop 4]
        set fb [measure::window_frequency $crossings_b $from $stop 4]
        lappend inputs $input
        lappend ring_a $fa
        lappend ring_b $fb
        lappend difference [expr {$fa - $fb}]
        puts [format "level %d: input %+.4f V, ring A %.4f MHz, ring B %.4f MHz, A-B %+.4f MHz" \
            $level $input [expr {$fa / 1e6}] [expr {$fb / 1e6}] [expr {($fa - $fb) / 1e6}]]
    }

    # two-point corrected difference
    lassign [measure::endpoint_deviation $inputs $difference] percent worst
    puts "worst level: $worst"
    measure::figure nl_pct $percent
    foreach ring [list $ring_a $ring_b] {
        measure::figure fmin_mhz [expr {[tcl::mathfunc::min {*}$ring] / 1e6}]
        measure::figure fmax_mhz [expr {[tcl::mathfunc::max {*}$ring] / 1e6}]
    }
}
