# Logic through the stock flow
# tclsh flow/run.tcl [FOLDER]: a relative FOLDER counts from the project's root, and defaults to
# $SIGNOFF_DIR/flow under signoff and to build/flow otherwise. It is emptied first.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root flow reports.tcl]

# run folder
if {$argc > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file join $::env(SIGNOFF_DIR) flow]
} else {
    set folder [file join build flow]
}
set folder [file normalize $folder]
if {[string first $root/ $folder] != 0} {
    puts stderr "flow: the run folder must lie inside the project: $folder"
    exit 1
}
file delete -force $folder
file mkdir $folder

# The flow's own paths stay relative, so the run folder can be moved or compared between runs.
set depth [llength [file split [string range $folder [string length $root/] end]]]
set project [file join {*}[lrepeat $depth ..]]

if {![info exists ::env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not set"
    exit 1
}
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set results [file join results ihp-sg13g2 vco_logic base]
set logs [file join logs ihp-sg13g2 vco_logic base]
set corners [dict create \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

# Yosys's abc hangs with a long TMPDIR.
set ::env(TMPDIR) /tmp
cd $folder

# flow
puts "flow: vco_logic to GDS in $folder"
set started [clock seconds]
if {[catch {
    exec make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $project flow config.mk] PROJECT=$project \
        WORK_HOME=. NUM_CORES=2 >& flow.log
} message]} {
    puts stderr "flow: the flow failed ($message); see [file join $folder flow.log]"
    exit 1
}
puts "flow: routed in [expr {[clock seconds] - $started}] s"

# timing, one corner at a time
set texts {}
dict for {corner liberty} $corners {
    puts "flow: timing at the $corner corner"
    set ::env(TIMING_CORNER) $corner
    set ::env(TIMING_LIBERTY) $liberty
    set ::env(TIMING_RESULTS) $results
    set ::env(TIMING_SDC) [file join $project flow vco_logic.sdc]
    set ::env(TIMING_REPORT) timing_$corner.rpt
    if {[catch {
        exec openroad -exit -no_init -no_splash [file join $project flow sta.tcl] >& timing_$corner.log
    } message]} {
        puts stderr "flow: timing at $corner failed ($message); see timing_$corner.log"
        exit 1
    }
}

# figures
if {[catch {
    set texts {}
    dict for {corner liberty} $corners {
        set text [flow_reports::read timing_$corner.rpt]
        set slacks [flow_reports::slacks $text]
        puts "flow: $corner setup [dict get $slacks setup] ns, hold [dict get $slacks hold] ns"
        lappend texts $text
    }
    set worst [flow_reports::worst_slacks $texts]
    set violations [flow_reports::route_violations [flow_reports::read [file join $logs 5_2_route.log]]]
    set cells [flow_reports::cells [lindex $texts 0]]
} message]} {
    puts stderr "flow: $message"
    exit 1
}
puts "flow: $cells cells, no fill"
puts "setup_slack_ns = [dict get $worst setup]"
puts "hold_slack_ns = [dict get $worst hold]"
puts "route_violations = $violations"
