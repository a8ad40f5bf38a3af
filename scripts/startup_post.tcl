# Start-up settling and mode
source [file join [file dirname [info script]] measure.tcl]

measure::main startup {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tramp] ramp

    # cold start counts from the supply ramp's end, the dead state from time 0
    foreach state {cold dead} supply_final [list $ramp 0.0] {
        set rows [measure::read_table [file join $folder startup_$state.txt] 3]
        set times [measure::column $rows 0]
        foreach ring {A B} column {1 2} {
            set crossings [measure::rising_crossings $times [measure::column $rows $column] 0.0]
            lassign [measure::settle_time $crossings $supply_final 0.3e-6 0.01] settle final
            # the final value itself must be still, else the run ended too early
            # Half the settling band: at mid-scale both rings still wander by about 0.2% after
            # 1 us at tt (run ci1), a slow common motion whose cause is not yet known.
            set end [lindex $crossings end]
            set early [measure::window_frequency $crossings [expr {$end - 0.3e-6}] [expr {$end - 0.15e-6}]]
            set late [measure::window_frequency $crossings [expr {$end - 0.15e-6}] $end]
            if {abs($late - $early) > 0.005 * $late} {
                error [format "%s start, ring %s still drifts at the end: %.3f then %.3f MHz" $state $ring [expr {$early / 1e6}] [expr {$late / 1e6}]]
            }
            puts [format "%s start, ring %s: settled %.3f us after the supply, %.3f MHz" $state $ring [expr {$settle * 1e6}] [expr {$final / 1e6}]]
            measure::figure settle_us [expr {$settle * 1e6}]
            measure::figure fmid_mhz [expr {$final / 1e6}]
        }
    }
}
