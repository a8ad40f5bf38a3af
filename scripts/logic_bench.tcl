# Logic bench
# Compiles the ring pair logic, the model's converter, loops, rings and samplers and
# benches/logic_bench.sv with Icarus, runs it, and prints failures (the checks that failed), checks
# and flagged (valid samples whose ovr the reference requires). A missing tool, a failed compile, a
# crash, a time-out or an output that does not read whole prints no figure and exits non-zero.
# Usage: tclsh scripts/logic_bench.tcl ?folder?   (the folder defaults to $SIGNOFF_DIR)
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here logic.tcl]

proc logic::bench {arguments} {
    variable root
    variable rtl
    set folder [folder $arguments]
    set sources {}
    foreach path [concat $rtl {model/vi_conv_model.sv model/loop_model.sv model/ring_model.sv
            model/ring_sampler.sv benches/logic_bench.sv}] {
        lappend sources [readable [file join $root $path]]
    }
    set image [compile [file join $folder logic_bench.vvp] $sources]
    set output [simulate $image [file join $folder logic_bench.log] 480]
    set result [read_bench $output]
    foreach line [split $output \n] {
        if {[regexp {^(logic_bench:|case |FAIL )} $line]} {
            puts $line
        }
    }
    return $result
}

if {[catch {logic::bench $argv} result]} {
    puts "logic_bench: $result"
    exit 1
}
measure::figure failures [dict get $result failures]
measure::figure checks [dict get $result checks]
measure::figure flagged [dict get $result flagged]
exit 0
