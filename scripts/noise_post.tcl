# Noise contributors by block
source [file join [file dirname [info script]] measure.tcl]

measure::main noise {
    set folder [measure::run_folder $argv]
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # input-referred noise of each device's sources
    # ngspice lists a device's total first, under the bare device name, then each source.
    set total ""
    set entries [dict create]
    foreach line [split $text \n] {
        if {[regexp {^inoise_total = (\S+)$} $line -> value]} {
            set total $value
        } elseif {[regexp {^inoise_total_[nr]\.(\S+)\.([nr][^=]*\S) = (\S+)$} $line -> instance name value]} {
            dict lappend entries $instance [list $name $value]
        }
    }
    if {$total eq ""} {
        error "run.log holds no inoise_total"
    }
    if {[dict size $entries] == 0} {
        error "run.log holds no noise contributions"
    }
    set blocks [dict create]
    dict for {instance list} $entries {
        set bare [lindex $list 0 0]
        set path [split $instance .]
        set block [expr {[llength $path] > 1 ? [join [lrange $path 0 end-1] .] : "bench"}]
        if {[string match -nocase {xm[sc]*} [lindex $path end]]} {
            set block "$block (starving and copy devices)"
        }
        set square [expr {[dict exists $blocks $block] ? [dict get $blocks $block] : 0.0}]
        foreach entry [expr {[llength $list] > 1 ? [lrange $list 1 end] : $list}] {
            lassign $entry name value
            if {[llength $list] > 1 && ![string match "$bare*" $name]} {
                error "unexpected noise source '$name' of $instance"
            }
            set square [expr {$square + $value * $value}]
        }
        dict set blocks $block $square
    }

    # largest first
    set ranked [lsort -real -decreasing -stride 2 -index 1 $blocks]
    set counted 0.0
    foreach {block square} $ranked {
        set loop_or_converter [regexp {^xdut\.(xconv|xbias|xloop[ab])$|starving and copy devices} $block]
        if {$loop_or_converter} {
            set counted [expr {$counted + $square}]
        }
        puts [format "contributor %-50s %8.2f uV rms, input-referred%s" $block [expr {sqrt($square) * 1e6}] \
            [expr {$loop_or_converter ? "" : ", not counted"}]]
    }
    if {$counted == 0} {
        error "no converter or loop device among the contributions"
    }
    puts [format "all devices %.2f uV rms, input-referred, 1 Hz to 1 MHz" [expr {$total * 1e6}]]
    measure::figure vin_uv [expr {sqrt($counted) * 1e6}]
}
