# Loop gain from Fourier sums
source [file join [file dirname [info script]] measure.tcl]

measure::main loop {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tfirst tswitch tmeas] first switch window
    set tones {}
    dict for {name value} $params {
        if {[regexp {^tone[0-9]+$} $name]} {
            lappend tones $value
        }
    }
    set tones [lsort -real $tones]
    if {[llength $tones] < 2} {
        error "the deck names fewer than two tones"
    }
    set rows [measure::read_table [file join $folder loop_wave.txt] 5]

    # T = -V(OTA output) / V(TUNE) at each tone, loop A and B, +FS then -FS
    foreach end {+FS -FS} phase {0 1} {
        set start [expr {$first + $phase * ($window + $switch)}]
        set stop [expr {$start + $window}]
        # the window and one point beyond each end
        set inside {}
        set before ""
        foreach row $rows {
            set time [lindex $row 0]
            if {$time < $start} {
                set before $row
            } elseif {$time <= $stop} {
                if {$before ne "" && [llength $inside] == 0} {
                    lappend inside $before
                }
                lappend inside $row
            } else {
                lappend inside $row
                break
            }
        }
        set times [measure::column $inside 0]
        foreach ring {A B} output_column {1 3} tune_column {2 4} {
            set output [measure::column $inside $output_column]
            set tune [measure::column $inside $tune_column]
            set gains {}
            foreach tone $tones {
                lassign [measure::fourier $times $output $tone $start $stop] re im
                set injected [measure::fourier $times $tune $tone $start $stop]
                lappend gains [measure::divide [list [expr {-$re}] [expr {-$im}]] $injected]
            }
            foreach tone $tones gain $gains {
                puts [format "loop %s at %s: %6.2f MHz |T| %8.3f phase %7.1f deg" $ring $end \
                    [expr {$tone / 1e6}] [measure::magnitude $gain] [measure::phase_deg $gain]]
            }
            lassign [measure::loop_margins $tones $gains] ugf margin
            puts [format "loop %s at %s: unity gain %.3f MHz, phase margin %.1f deg" $ring $end [expr {$ugf / 1e6}] $margin]
            measure::figure ugf_mhz [expr {$ugf / 1e6}]
            measure::figure pm_deg $margin
        }
    }
}
