# Noise post tests: contributions grouped by block, the starving and copy devices found in the
# netlist that the run used
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# A run folder from case files: {name-in-folder case-file ...}
proc noise_folder {name files} {
    global scratch cases
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach {target case} $files {
        file copy -force [file join $cases $case] [file join $folder $target]
    }
    return $folder
}

# The extracted core's run, as its files are named in the folder
set extracted {run.sp noise_extracted.sp cells.spice noise_extracted_cells.spice run.log noise_extracted.log}

# The schematic's names (XMSA), squares added by block
check noise_groups_blocks {
    set folder [noise_folder noise {run.log noise_run.log run.sp noise_run.sp}]
    lassign [post_script noise_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    if {![regexp {contributor xdut.xconv\s+(\S+) uV} $output -> converter]} { error "no converter line: $output" }
    # device totals, not their sources: 31 and 42 uV
    near $converter [expr {hypot(31, 42)}] 0.01 "converter 31 and 42 uV"
    if {![regexp {contributor xdut.xloopa\s+(\S+) uV} $output -> loop]} { error "no loop line: $output" }
    near $loop [expr {hypot(13, 9)}] 0.01 "loop 13 and 9 uV"
    if {![regexp {contributor xdut.xrings.xcore\s+(\S+) uV rms, input-referred, not counted} $output -> ring]} { error "ring not listed apart: $output" }
    near $ring 91.0 0.01 "ring inverter"
    set first [lindex [regexp -inline -line {^contributor (\S+)} $output] 1]
    if {$first ne "xdut.xrings.xcore"} { error "largest listed first is $first" }
    # converter, loop and starving device totals; the ring's 91 uV left out
    near [lindex [figures $output vin_uv] 0] [expr {sqrt(31 ** 2 + 42 ** 2 + 13 ** 2 + 9 ** 2 + 21 ** 2)}] 0.01 vin_uv
    near [lindex [figures $output starving_copy_uv] 0] 21.0 0.01 starving_copy_uv
}

# The extracted core names its fingers x0, x2, x4 ...: five PMOS with the gate on TUNEA or TUNEB
# (20, 12, 15, 10 and 6 uV; one written over two lines, two with the source listed first) are
# counted; a ring PMOS (30 uV, gate ra0), another (5 uV) and a ring NMOS (91 uV) are not
check noise_counts_extracted_starving_devices {
    set folder [noise_folder noise_extracted $extracted]
    lassign [post_script noise_post.tcl $folder] status output
    if {$status} { error "exit $status: $output" }
    set starving [expr {sqrt(20 ** 2 + 12 ** 2 + 15 ** 2 + 10 ** 2 + 6 ** 2)}]
    near [lindex [figures $output starving_copy_uv] 0] $starving 0.01 starving_copy_uv
    near [lindex [figures $output vin_uv] 0] [expr {sqrt(31 ** 2 + 42 ** 2 + 13 ** 2 + 9 ** 2 + $starving ** 2)}] 0.01 vin_uv
    if {![regexp {contributor xdut.xrings.xcore \(starving and copy devices\)\s+(\S+) uV rms, input-referred\n} $output -> group]} {
        error "starving and copy devices not listed as counted: $output"
    }
    near $group $starving 0.01 "starving and copy group"
    if {![regexp {contributor xdut.xrings.xcore\s+(\S+) uV rms, input-referred, not counted} $output -> ring]} { error "ring not listed apart: $output" }
    near $ring [expr {sqrt(30 ** 2 + 5 ** 2 + 91 ** 2)}] 0.01 "ring devices"
    if {![regexp {starving and copy devices: 5 \(x0 x2 x4 x7 x8\) in xdut.xrings.xcore, .* (\S+)% of the counted noise power} $output -> share]} {
        error "no share line: $output"
    }
    near $share [expr {100.0 * $starving ** 2 / (31 ** 2 + 42 ** 2 + 13 ** 2 + 9 ** 2 + $starving ** 2)}] 0.1 share
}

# A log of that run without a line of any starving or copy device must fail
check noise_refuses_log_without_starving_devices {
    set folder [noise_folder noise_no_starving [string map {noise_extracted.log noise_no_starving.log} $extracted]]
    post_refuses noise_post.tcl $folder "*no noise contribution*starving*"
}

# A ring core whose PMOS have no gate on TUNEA or TUNEB must fail
check noise_refuses_core_without_starving_devices {
    set folder [noise_folder noise_no_tune $extracted]
    set path [file join $folder cells.spice]
    write $path [string map {" TUNEA VDD" " ra1 VDD" " TUNEB VRB" " rb1 VRB" " TUNEB YB" " rb1 YB" "+ TUNEA" "+ ra1"} [measure::read_text $path]]
    post_refuses noise_post.tcl $folder "*no starving or copy device*"
}

# A netlist without the ring core must fail
check noise_refuses_netlist_without_core {
    set folder [noise_folder noise_no_core $extracted]
    set path [file join $folder cells.spice]
    write $path [string map {".subckt ring_core" ".subckt ring_other"} [measure::read_text $path]]
    post_refuses noise_post.tcl $folder "*ring_core*"
}

# A folder without its deck, or with an include that is not there, must fail
check noise_refuses_missing_netlist {
    set folder [noise_folder noise_no_deck {run.log noise_extracted.log}]
    post_refuses noise_post.tcl $folder "*run.sp*"
    set folder [noise_folder noise_no_cells {run.sp noise_extracted.sp run.log noise_extracted.log}]
    post_refuses noise_post.tcl $folder "*cells.spice*"
}

check noise_refuses_log_without_total {
    set folder [noise_folder noise_empty $extracted]
    write [file join $folder run.log] "Circuit: noise\n"
    post_refuses noise_post.tcl $folder "*inoise_total*"
}

finish noise
