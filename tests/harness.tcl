# Test harness for the measurement scripts
set here [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
set cases [file join $here cases]
source [file join $scripts measure.tcl]

set passed 0
set failed 0
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] scripts_test_[pid]]
file mkdir $scratch

proc check {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        incr failed
        puts "FAIL $name: $result"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc near {got want tolerance what} {
    if {abs($got - $want) > $tolerance} {
        error "$what got $got, want $want within $tolerance"
    }
}

# A script must fail with a message matching the pattern
proc refuses {script pattern} {
    if {![catch {uplevel 1 $script} result]} {
        error "accepted what it should refuse"
    }
    if {![string match $pattern $result]} {
        error "refused with '$result', not '$pattern'"
    }
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run a post script on a folder: {exit output}
proc post_script {script folder} {
    global scripts
    set code [catch {exec tclsh [file join $scripts $script] $folder 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        return [list $status $output]
    }
    return [list 0 $output]
}

# The figures a post script printed
proc figures {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# A post script must refuse the folder
proc post_refuses {script folder pattern} {
    lassign [post_script $script $folder] status output
    if {$status == 0} {
        error "passed where it must fail: $output"
    }
    if {![string match $pattern $output]} {
        error "failed for another reason: $output"
    }
}

# Differential ring waves, each ring's phase in cycles a command prefix of time (0 while stopped)
proc phase_waves {path stop phase_a phase_b {step 20e-12}} {
    set handle [open $path w]
    puts $handle "time ring_a ring_b"
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set time [expr {$index * $step}]
        set a [{*}$phase_a $time]
        set b [{*}$phase_b $time]
        puts $handle [format "%.6e %.5f %.5f" $time [expr {$a != 0 ? sin(2 * acos(-1) * $a) : -1}] \
            [expr {$b != 0 ? sin(2 * acos(-1) * $b) : -1}]]
    }
    close $handle
}

# Summary line, and the exit status
proc finish {suite} {
    global passed failed scratch
    if {![info exists ::env(KEEP)]} {
        file delete -force $scratch
    }
    puts "$suite: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
