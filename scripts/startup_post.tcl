# Start-up settling, mode and drift
source [file join [file dirname [info script]] measure.tcl]

measure::main startup {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tramp] ramp
    set tail 0.3e-6

    # cold start counts from the supply ramp's end, the dead state from time 0
    foreach state {cold dead} supply_final [list $ramp 0.0] {
        set rows [measure::read_table [file join $folder startup_$state.txt] 3]
        set times [measure::column $rows 0]
        set end [lindex $times end]
        foreach ring {A B} column {1 2} {
            set crossings [measure::rising_crossings $times [measure::column $rows $column] 0.0 $measure::ring_hysteresis]
            lassign [measure::settle_time $crossings $supply_final $tail 0.01] settle final

            # drift over the last 0.3 us
            # The span is taken as the mid-scale frequency: the rings swing from about 0.5 to 1.5
            # times it over the input range.
            lassign [measure::drift_fit $crossings [expr {$end - $tail}] $end] - drift
            set drift_pct [expr {100.0 * $drift / $final}]
            puts [format "%s start, ring %s: settled %.3f us after the supply, %.3f MHz, drift %+.4f%% of span in the last %.1f us" \
                $state $ring [expr {$settle * 1e6}] [expr {$final / 1e6}] $drift_pct [expr {$tail * 1e6}]]
            measure::figure settle_us [expr {$settle * 1e6}]
            measure::figure fmid_mhz [expr {$final / 1e6}]
            measure::figure drift_pct [expr {abs($drift_pct)}]
        }
    }
}
