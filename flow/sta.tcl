# Routed logic timing at one corner
# openroad -exit flow/sta.tcl, in the run folder, with TIMING_CORNER, TIMING_LIBERTY, TIMING_RESULTS,
# TIMING_SDC and TIMING_REPORT set.
set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set report $::env(TIMING_REPORT)
puts "timing at the $corner corner"

# design and parasitics
foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_db [file join $results 6_final.odb]
read_sdc $::env(TIMING_SDC)
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# cells, fill left out
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller]} {
        incr cells
    }
}

# worst slacks
set handle [open $report w]
puts $handle "corner $corner"
puts $handle "cells $cells"
close $handle
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

# paths for the record
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
