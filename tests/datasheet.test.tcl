# Results-table tests
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# Run a few lines of Python against scripts/results_table.py: {exit output}
proc table_python {body} {
    global scripts
    set program "import sys\nsys.path.insert(0, '$scripts')\nimport results_table as table\n$body"
    set code [catch {exec python3 -c $program 2>@1} output options]
    if {$code} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

check table_cell_one_value {
    lassign [table_python {print(table.corner_cell([("tt", 0.1546, "%", "schematic")], "tt"))}] status output
    if {$status != 0 || $output ne "0.155 %"} { error "got $status '$output'" }
}

check table_cell_range_in_both_orders {
    foreach order {{0.5 0.25} {0.25 0.5}} {
        lassign $order first second
        lassign [table_python "print(table.corner_cell(\[('ss_cold', $first, 'V', 's'), ('ss_cold', $second, 'V', 's')\], 'ss_cold'))"] status output
        if {$status != 0 || $output ne "0.250 to 0.500 V"} { error "order $order: got $status '$output'" }
    }
}

check table_cell_keeps_corners_apart {
    lassign [table_python {print(repr(table.corner_cell([("tt", 1.0, "", "s")], "ff_hot")))}] status output
    if {$status != 0 || $output ne "''"} { error "got $status '$output'" }
}

check table_cell_counts_mismatch_samples {
    lassign [table_python {print(table.corner_cell([("tt sample 1", 0.13, "%", "s"), ("tt sample 2", 0.15, "%", "s")], "tt"))}] status output
    if {$status != 0 || $output ne "0.130 to 0.150 % (2 mismatch samples)"} { error "got $status '$output'" }
}

check table_state_follows_report_and_pending {
    lassign [table_python {
row = {"name": "noise", "max": 200}
print(table.state(row, [("tt", 99.0, "uV", "s")], {"noise": "pass"}, set()))
print(table.state(row, [("tt", 299.0, "uV", "s")], {"noise": "fail"}, {"noise"}))
print(table.state(row, [("tt", 299.0, "uV", "s")], {"noise": "fail"}, set()))
print(table.state({"name": "sndr_stretch", "min": 52, "stretch": True}, [("tt", 51.0, "dB", "s")], {}, set()))
print(table.state({"name": "tcnl_open"}, [("tt", 0.2, "%", "s")], {}, set()))
}] status output
    set want "met\nopen (pending)\nmissed\nstretch, missed\nreference"
    if {$status != 0 || $output ne $want} { error "got $status '$output'" }
}

check table_refuses_garbled_values {
    global scratch
    write [file join $scratch values_garbled.csv] "row,where,value,unit,netlist\nnoise,tt,abc,uV,schematic\n"
    lassign [table_python "table.read_values('[file join $scratch values_garbled.csv]')"] status output
    if {$status == 0 || ![string match "*not a number*" $output]} { error "got $status '$output'" }
}

check table_refuses_missing_values {
    global scratch
    lassign [table_python "table.read_values('[file join $scratch no_such.csv]')"] status output
    if {$status == 0 || ![string match "*cannot read*" $output]} { error "got $status '$output'" }
}

check table_refuses_wrong_header {
    global scratch
    write [file join $scratch values_header.csv] "name,value\nnoise,1\n"
    lassign [table_python "table.read_values('[file join $scratch values_header.csv]')"] status output
    if {$status == 0 || ![string match "*unexpected header*" $output]} { error "got $status '$output'" }
}

finish datasheet
