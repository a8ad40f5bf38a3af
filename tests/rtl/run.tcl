#!/usr/bin/env tclsh
# Logic test run
# Compiles the logic and its test with Icarus, runs it, and fails on any failed check.
# Usage: tclsh tests/rtl/run.tcl ?build folder?   (default build/rtl in the repository)

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root build rtl]}]
file mkdir $build

# sources
set sources {}
foreach name {phase_decode first_diff ring_sub vco_logic} {
    lappend sources [file join $root rtl $name.sv]
}
lappend sources [file join $root tests rtl vco_logic_tb.sv]
set image [file join $build vco_logic_tb.vvp]

# compile
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
    puts $message
    puts "0 passed, 1 failed"
    exit 1
}
if {$message ne ""} {puts $message}

# run
set status [catch {exec vvp -N $image 2>@1} output]
puts $output
if {![regexp {(\d+) passed, (\d+) failed} $output -> passed failed]} {
    puts "no result line"
    exit 1
}
if {$status != 0 || $failed != 0} {exit 1}
exit 0
