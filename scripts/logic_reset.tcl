# Logic reset test
# Runs benches/logic_reset.sv in Icarus on the RTL, then on a gate-level netlist of vco_logic that
# Yosys synthesises onto the kit's sg13g2_stdcell cells (typical Liberty, the kit's Verilog cell
# models), and prints unknown_outputs, the outputs found unknown in both runs together, and the
# checks made. A missing tool or file, a failed synthesis or compile, a crash, a time-out or an
# output without its result line prints no figure and exits non-zero.
# Usage: tclsh scripts/logic_reset.tcl ?folder?   (the folder defaults to $SIGNOFF_DIR)
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here logic.tcl]

# The kit's standard cells
proc logic::cells {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set base [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    return [list [readable [file join $base lib sg13g2_stdcell_typ_1p20V_25C.lib]] \
        [readable [file join $base verilog sg13g2_stdcell.v]] [readable [file join $base verilog sg13g2_udp.v]]]
}

# vco_logic onto the cells: flip-flops and gates from the Liberty, constants from tie cells
proc logic::synthesise {folder sources liberty} {
    set netlist [file join $folder vco_logic_gates.v]
    set log [file join $folder yosys.log]
    file delete $netlist
    set script [join [list \
        "read_liberty -lib $liberty" \
        "read_slang $sources --top vco_logic" \
        "synth -top vco_logic -flatten" \
        "dfflibmap -liberty $liberty" \
        "abc -liberty $liberty" \
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO" \
        "opt_clean -purge" \
        "check -assert" \
        "stat -liberty $liberty" \
        "write_verilog -noattr -noexpr $netlist"] "; "]
    set yosys [tool yosys]
    # Yosys's abc hangs with a long TMPDIR
    set ::env(TMPDIR) /tmp
    if {[catch {exec $yosys -q -l $log -p $script >& [file join $folder yosys.out]} message]} {
        error "yosys could not synthesise vco_logic (see $log)"
    }
    set text [read_file $netlist]
    if {![regexp {module vco_logic} $text] || [regexp {\$_|\$(dff|adff|add|sub|mux)} $text]} {
        error "the netlist $netlist is not all standard cells"
    }
    if {[regexp -all {sg13g2_dfrbp} $text] == 0} {
        error "the netlist $netlist holds no reset flip-flop"
    }
    return $netlist
}

proc logic::reset_test {arguments} {
    variable root
    variable rtl
    set folder [folder $arguments]
    lassign [cells] liberty cell_models primitives
    set logic [lmap path $rtl {readable [file join $root $path]}]
    set bench [readable [file join $root benches logic_reset.sv]]
    set runs [dict create]

    set image [compile [file join $folder logic_reset_rtl.vvp] [concat $logic [list $bench]]]
    dict set runs rtl [read_reset [simulate $image [file join $folder logic_reset_rtl.log] 120]]

    set netlist [synthesise $folder $logic $liberty]
    set image [compile [file join $folder logic_reset_gates.vvp] [list $netlist $cell_models $primitives $bench]]
    dict set runs gates [read_reset [simulate $image [file join $folder logic_reset_gates.log] 120]]

    dict for {run values} $runs {
        dict with values {
            puts "logic_reset: $run: $checks checks, $unknown unknown outputs, $valid valid samples, $changes changes of d"
        }
    }
    return $runs
}

if {[catch {logic::reset_test $argv} runs]} {
    puts "logic_reset: $runs"
    exit 1
}
set unknown 0
set checks 0
dict for {run values} $runs {
    incr unknown [dict get $values unknown]
    incr checks [dict get $values checks]
}
measure::figure unknown_outputs $unknown
measure::figure checks $checks
exit 0
