# Noise contributors by block
source [file join [file dirname [info script]] measure.tcl]

measure::main noise {
    set folder [measure::run_folder $argv]
    set path [file join $folder run.log]
    set text [measure::read_text $path]

    # input-referred noise of each device
    # ngspice lists a device's total first, under the bare device name, then each source. The
    # totals are taken: they add up to inoise_total, while the PSP sources listed one by one
    # can add up to more than twice it (idid read 64 uV against a device total of 25 uV).
    # A source list that is not the device's own is refused.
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
        foreach entry [lrange $list 1 end] {
            if {![string match "${bare}_*" [lindex $entry 0]]} {
                error "unexpected noise source '[lindex $entry 0]' of $instance"
            }
        }
        set total_value [lindex $list 0 1]
        dict set blocks $block [expr {$square + $total_value * $total_value}]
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
