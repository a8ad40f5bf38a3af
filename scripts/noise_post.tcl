# Noise contributors by block
# The converter's, bias's and loops' devices are counted, and the starving and copy devices of the
# ring core: its PMOS whose gate is TUNEA or TUNEB, found in the netlist that the run used.
source [file join [file dirname [info script]] measure.tcl]

namespace eval noise {}

# The logical lines of a netlist file and of the files it includes (.include, .inc), lower case,
# continuations joined, comments and .control blocks left out. Model libraries (.lib) are not read.
# An include is looked for beside the file that names it, in the run folder, then in the project's
# root (ngspice's sourcepath); one found nowhere is refused.
proc noise::netlist_lines {path folder {depth 0}} {
    if {$depth > 10} {
        error "includes nested more than 10 deep at $path"
    }
    # a continuation belongs to the last line that is not a comment
    set lines {}
    foreach raw [split [measure::read_text $path] \n] {
        set raw [string tolower [string trim $raw]]
        if {[string index $raw 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $raw 1 end]"
        } elseif {$raw ne "" && [string index $raw 0] ne "*"} {
            lappend lines $raw
        }
    }
    set logical {}
    set control 0
    foreach line $lines {
        regsub {(;|\s\$\s).*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\.control\M} $line]} {
            set control 1
        } elseif {[regexp {^\.endc\M} $line]} {
            set control 0
        } elseif {$control} {
            continue
        } elseif {[regexp {^\.inc(lude)?\s+"?([^"\s]+)"?} $line -> - name]} {
            set found ""
            foreach base [list [file dirname $path] $folder $measure::root] {
                set candidate [file join $base $name]
                if {[file readable $candidate]} {
                    set found $candidate
                    break
                }
            }
            if {$found eq ""} {
                error "the netlist includes $name, which is not there"
            }
            lappend logical {*}[netlist_lines $found $folder [expr {$depth + 1}]]
        } else {
            lappend logical $line
        }
    }
    return $logical
}

# Subcircuits and top-level devices: a dict of subcircuit (or "" for the top) to
# {ports {...} devices {{instance model nodes} ...}}; X and M devices only
proc noise::read_netlist {folder} {
    set deck [file join $folder run.sp]
    if {![file readable $deck]} {
        error "cannot read the run's deck $deck"
    }
    set circuits [dict create "" [dict create ports {} devices {}]]
    set current ""
    foreach line [netlist_lines $deck $folder] {
        set fields [regexp -all -inline {\S+} $line]
        # nodes and model end where the parameters start
        set named [lsearch -regexp $fields {=|^params:$}]
        set plain [expr {$named < 0 ? $fields : [lrange $fields 0 [expr {$named - 1}]]}]
        if {[lindex $fields 0] eq ".subckt"} {
            set current [lindex $plain 1]
            if {$current eq ""} {
                error "a .subckt line without a name"
            }
            if {[dict exists $circuits $current]} {
                error "subcircuit $current is defined twice"
            }
            dict set circuits $current [dict create ports [lrange $plain 2 end] devices {}]
        } elseif {[lindex $fields 0] eq ".ends"} {
            set current ""
        } elseif {[regexp {^[xm]} [lindex $fields 0]]} {
            if {[llength $plain] < 3} {
                error "a device line without its nodes: $line"
            }
            dict with circuits $current {
                lappend devices [list [lindex $plain 0] [lindex $plain end] [lrange $plain 1 end-1]]
            }
        }
    }
    return $circuits
}

# Hierarchical paths of every instance of a subcircuit, as ngspice names them (xdut.xrings.xcore)
proc noise::instance_paths {circuits wanted {circuit ""} {prefix ""} {depth 0}} {
    if {$depth > 20} {
        error "subcircuits nested more than 20 deep at $prefix"
    }
    set paths {}
    foreach device [dict get $circuits $circuit devices] {
        lassign $device instance model
        if {[string index $instance 0] ne "x" || ![dict exists $circuits $model]} {
            continue
        }
        set path [expr {$prefix eq "" ? $instance : "$prefix.$instance"}]
        if {$model eq $wanted} {
            lappend paths $path
        }
        lappend paths {*}[instance_paths $circuits $wanted $model $path [expr {$depth + 1}]]
    }
    return $paths
}

# The starving and copy devices of the ring core: its PMOS with the gate (the second terminal,
# after the drain) on the port TUNEA or TUNEB
proc noise::starving_devices {circuits} {
    if {![dict exists $circuits ring_core]} {
        error "the run's netlist holds no subcircuit ring_core"
    }
    set ports [dict get $circuits ring_core ports]
    foreach port {tunea tuneb} {
        if {$port ni $ports} {
            error "ring_core has no port [string toupper $port]"
        }
    }
    set found {}
    foreach device [dict get $circuits ring_core devices] {
        lassign $device instance model nodes
        if {[llength $nodes] == 4 && [string match *pmos* $model] && [lindex $nodes 1] in {tunea tuneb}} {
            lappend found $instance
        }
    }
    if {[llength $found] == 0} {
        error "no starving or copy device: ring_core has no PMOS with its gate on TUNEA or TUNEB"
    }
    return [lsort -dictionary $found]
}

measure::main noise {
    set folder [measure::run_folder $argv]
    set path [file join $folder run.log]
    set text [measure::read_text $path]

    # the starving and copy devices, by what they are, in every ring core of the run
    set circuits [noise::read_netlist $folder]
    set starving [noise::starving_devices $circuits]
    set cores [noise::instance_paths $circuits ring_core]
    if {[llength $cores] == 0} {
        error "the run's netlist holds no instance of ring_core"
    }
    set starving_paths {}
    foreach core $cores {
        foreach device $starving {
            lappend starving_paths "$core.$device"
        }
    }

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
    foreach device $starving_paths {
        if {![dict exists $entries $device]} {
            error "run.log holds no noise contribution of $device, a starving or copy device"
        }
    }
    set blocks [dict create]
    set starving_square 0.0
    dict for {instance list} $entries {
        set bare [lindex $list 0 0]
        set path [split $instance .]
        set block [expr {[llength $path] > 1 ? [join [lrange $path 0 end-1] .] : "bench"}]
        set total_value [lindex $list 0 1]
        if {$instance in $starving_paths} {
            set block "$block (starving and copy devices)"
            set starving_square [expr {$starving_square + $total_value * $total_value}]
        }
        set square [expr {[dict exists $blocks $block] ? [dict get $blocks $block] : 0.0}]
        foreach entry [lrange $list 1 end] {
            if {![string match "${bare}_*" [lindex $entry 0]]} {
                error "unexpected noise source '[lindex $entry 0]' of $instance"
            }
        }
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
    puts [format "starving and copy devices: %d (%s) in %s, PMOS with the gate on TUNEA or TUNEB, %.2f uV rms, %.1f%% of the counted noise power" \
        [llength $starving] $starving [join $cores ", "] [expr {sqrt($starving_square) * 1e6}] \
        [expr {100.0 * $starving_square / $counted}]]
    puts [format "all devices %.2f uV rms, input-referred, 1 Hz to 1 MHz" [expr {$total * 1e6}]]
    measure::figure starving_copy_uv [expr {sqrt($starving_square) * 1e6}]
    measure::figure vin_uv [expr {sqrt($counted) * 1e6}]
}
