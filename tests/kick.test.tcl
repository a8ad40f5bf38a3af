# Sampler-modulation post-script tests
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# Ring waves whose frequency is f (1 + shift + wander), the wander's sign turning every 100 ns;
# each ring is given {level0 level1} frequencies, shifts and wanders, levels changing at 0.3 us.
proc kick_wave {path frequencies shifts wanders} {
    set handle [open $path w]
    puts $handle "time ring_a ring_b"
    set phases {0.0 0.0}
    set step 25e-12
    for {set time 0.0} {$time <= 0.6e-6} {set time [expr {$time + $step}]} {
        set level [expr {$time < 0.3e-6 ? 0 : 1}]
        set sign [expr {int(floor($time / 100e-9)) % 2 ? -1.0 : 1.0}]
        set line [format "%.6e" $time]
        set next {}
        foreach phase $phases frequency $frequencies shift $shifts wander $wanders {
            set f [expr {[lindex $frequency $level] * (1.0 + ([lindex $shift $level] + $sign * [lindex $wander $level]) / 100.0)}]
            set phase [expr {$phase + $f * $step}]
            lappend next $phase
            append line [format " %.5f" [expr {sin(2 * acos(-1) * $phase)}]]
        }
        set phases $next
        puts $handle $line
    }
    close $handle
}

proc kick_folder {name frequencies shifts wanders} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder run.sp] ".param tstart=0.3u tdwell=0.3u tmeas=0.2u nlevels=2\n"
    kick_wave [file join $folder kick_on.txt] $frequencies $shifts $wanders
    kick_wave [file join $folder kick_off.txt] $frequencies {{0 0} {0 0}} {{0 0} {0 0}}
    return $folder
}

# ring A shifted 0.2% and wandering 0.1% near 100 MHz
check kick_known_ring_a {
    set folder [kick_folder ring_a {{70e6 100e6} {70e6 80e6}} {{0.1 0.2} {0.05 0.05}} {{0 0.1} {0 0}}]
    lassign [post_script kick_post.tcl $folder] status output
    if {$status != 0} { error $output }
    near [figures $output shift_pct] 0.2 0.03 "shift"
    near [figures $output wander_pct] 0.1 0.02 "wander"
}

# ring B worse, and a shift downward counts by its size
check kick_known_ring_b {
    set folder [kick_folder ring_b {{70e6 100e6} {70e6 80e6}} {{0.1 0.05} {0.05 -0.4}} {{0 0} {0.3 0}}]
    lassign [post_script kick_post.tcl $folder] status output
    if {$status != 0} { error $output }
    near [figures $output shift_pct] 0.4 0.03 "shift"
    near [figures $output wander_pct] 0.3 0.03 "wander"
}

check kick_refuses_ring_away_from_100_mhz {
    post_refuses kick_post.tcl [kick_folder away {{70e6 97e6} {70e6 80e6}} {{0 0} {0 0}} {{0 0} {0 0}}] "*no nearer to 100 MHz*"
}

check kick_refuses_missing_wave {
    set folder [kick_folder missing {{70e6 100e6} {70e6 80e6}} {{0 0} {0 0}} {{0 0} {0 0}}]
    file delete [file join $folder kick_off.txt]
    post_refuses kick_post.tcl $folder "*kick_off.txt*"
}

check kick_refuses_garbled_wave {
    set folder [kick_folder garbled {{70e6 100e6} {70e6 80e6}} {{0 0} {0 0}} {{0 0} {0 0}}]
    file copy -force [file join $cases wave_garbled.txt] [file join $folder kick_on.txt]
    post_refuses kick_post.tcl $folder "*kick*"
}

finish kick
