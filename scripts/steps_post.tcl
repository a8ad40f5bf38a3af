# Whole-channel DC steps
source [file join [file dirname [info script]] measure.tcl]

measure::main steps {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]
    lassign [measure::require $params tstart tdwell nlevels nsettle nmean] start dwell levels settle count
    set rows [measure::read_table [file join $folder codes.txt] 9]

    # codes at each sample from the first level's last dwell, after start-up: every input lies
    # within +-FS, so no sample may carry ovr
    set samples {}
    set flagged 0
    foreach row $rows {
        lassign $row time valid overrange code
        if {$time * 1e-9 > $start - $dwell} {
            if {!$valid} {
                error "sample at $time ns is not valid"
            }
            if {$overrange} {
                incr flagged
                if {$flagged <= 5} {
                    puts [format "ovr at %.1f ns inside +-FS: advances %s and %s" $time [lindex $row 5] [lindex $row 6]]
                }
            }
            lappend samples [list [expr {$time * 1e-9}] $code]
        }
    }
    puts "over-range flags inside +-FS after start-up: $flagged of [llength $samples] samples"

    # means against the endpoint line, and the first and last halves of each mean
    set kept [measure::step_samples $samples [expr {$start - $dwell}] $dwell [expr {int($levels)}] [expr {int($settle)}] [expr {int($count)}]]
    set means {}
    set indices {}
    set half [expr {int($count) / 2}]
    set level 0
    foreach used $kept {
        set mean [measure::mean $used]
        set early [measure::mean [lrange $used 0 [expr {$half - 1}]]]
        set late [measure::mean [lrange $used end-[expr {$half - 1}] end]]
        lappend means $mean
        lappend indices $level
        puts [format "level %d: mean code %+.4f, first %d cycles %+.4f, last %d cycles %+.4f, change %+.4f" \
            $level $mean $half $early $half $late [expr {$late - $early}]]
        incr level
    }
    for {set level 1} {$level < [llength $means]} {incr level} {
        if {[lindex $means $level] <= [lindex $means [expr {$level - 1}]]} {
            puts "codes do not rise with the input at level $level"
        }
    }
    lassign [measure::endpoint_deviation $indices $means] percent worst
    set span [expr {abs([lindex $means end] - [lindex $means 0])}]
    puts [format "span %.3f LSB, worst level %d" $span $worst]
    measure::figure error_pct_fs $percent
    measure::figure quant_bound_pct [expr {100.0 * 0.25 / $span}]
    measure::figure span_lsb $span
    measure::figure ovr_in_range $flagged
}
