# Tests of the logic's replay from recorded sampler outputs
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# One ring's sample word at a position (0..55): node levels, round count C and its copy D taken
# at node 0's fall, as the decoder reads them; Q10 first.
proc ring_word {position} {
    set round [expr {$position / 14}]
    set since_rise [expr {$position % 14}]
    set phase [expr {($since_rise + 1) % 14}]
    set changed 0
    if {$phase >= 1 && $phase <= 7} {
        set changed [expr {(1 << $phase) - 1}]
    } elseif {$phase > 7} {
        set changed [expr {0x7f & ~((1 << ($phase - 7)) - 1)}]
    }
    set nodes [expr {$changed ^ 0x2a}]
    set count_d [expr {$since_rise >= 7 ? $round : ($round + 3) % 4}]
    set word [expr {($count_d << 9) | ($round << 7) | $nodes}]
    return [lmap bit [split [format %011b $word] ""] {set bit}]
}

# Sample table: CLK with 20 ns period, rising at 5 ns + 20k, high 9.8 ns, 0.2 ns edges; the word
# decided at rise k appears 1 ns after it. Positions advance by the given steps per sample.
proc sample_table {path steps_a steps_b cycles {supply 1.2}} {
    set handle [open $path w]
    puts $handle "time clk [join [lmap n {0 1 2 3 4 5 6 7 8 9 10} {format qa%d $n}]] [join [lmap n {0 1 2 3 4 5 6 7 8 9 10} {format qb%d $n}]]"
    set position_a 3
    set position_b 40
    set word_a [ring_word $position_a]
    set word_b [ring_word $position_b]
    for {set step 0} {$step < $cycles * 40} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set cycle [expr {int(floor(($time - 5e-9) / 20e-9))}]
        set into [expr {$time - 5e-9 - $cycle * 20e-9}]
        set clock [expr {$into < 0.2e-9 ? $supply * $into / 0.2e-9 : ($into < 10e-9 ? $supply : ($into < 10.2e-9 ? $supply * (10.2e-9 - $into) / 0.2e-9 : 0.0))}]
        if {$time < 5e-9} {set clock 0.0}
        # a new word 1 ns after each rise (the grid holds rise + 1 ns exactly)
        if {$cycle >= 0 && abs($into - 1e-9) < 1e-12} {
            set position_a [expr {($position_a + [lindex $steps_a [expr {$cycle % [llength $steps_a]}]]) % 56}]
            set position_b [expr {($position_b + [lindex $steps_b [expr {$cycle % [llength $steps_b]}]]) % 56}]
            set word_a [ring_word $position_a]
            set word_b [ring_word $position_b]
        }
        set levels {}
        foreach bit [concat [lreverse $word_a] [lreverse $word_b]] {
            lappend levels [expr {$bit ? $supply : 0.0}]
        }
        puts $handle [format "%.4e %.4f %s" $time $clock [join $levels " "]]
    }
    close $handle
}

check words_read_before_each_falling_edge {
    set path [file join $scratch words.txt]
    sample_table $path {25} {11} 6
    set words [measure::sample_words [measure::read_table $path 24] 1.2 1e-9]
    near [llength $words] 6 0 "cycles"
    lassign [lindex $words 2] rise fall bits_a bits_b
    # edges midway up their 0.2 ns ramps, read off the 0.5 ns grid
    near $rise 45.25e-9 0.01e-9 "rise"
    near $fall 55.25e-9 0.01e-9 "fall"
    # positions 3 + 3 x 25 = 78 = 22 mod 56 and 40 + 3 x 11 = 73 = 17 mod 56
    if {$bits_a ne [join [ring_word 22] ""] || $bits_b ne [join [ring_word 17] ""]} {
        error "cycle 2 read $bits_a $bits_b, want [join [ring_word 22] ""] [join [ring_word 17] ""]"
    }
}

check words_refuse_unsettled_output {
    set path [file join $scratch unsettled.txt]
    set rows [measure::read_table [file join $scratch words.txt] 24]
    set index [lsearch -real -sorted -increasing -bisect [measure::column $rows 0] 54.1e-9]
    lset rows $index 7 0.6
    refuses {measure::sample_words $rows 1.2 1e-9} "*between the levels*"
}

check words_before_reset_only_thresholded {
    # the same mid-level output passes when the logic is still in reset then
    set rows [measure::read_table [file join $scratch words.txt] 24]
    set index [lsearch -real -sorted -increasing -bisect [measure::column $rows 0] 54.1e-9]
    lset rows $index 7 0.62
    set words [measure::sample_words $rows 1.2 1e-9 60e-9]
    if {[string index [lindex [lindex $words 2] 2] end-5] ne "1"} {
        error "output 5 at 0.62 V read as [lindex [lindex $words 2] 2]"
    }
    refuses {measure::sample_words $rows 1.2 1e-9 50e-9} "*between the levels*"
}

check words_refuse_wrong_columns {
    set rows [lmap row [measure::read_table [file join $scratch words.txt] 24] {lrange $row 0 22}]
    refuses {measure::sample_words $rows 1.2 1e-9} "*23 columns*"
}

check words_refuse_no_clock {
    set rows [lmap row [measure::read_table [file join $scratch words.txt] 24] {lset row 1 0.0}]
    refuses {measure::sample_words $rows 1.2 1e-9} "*no whole clock cycle*"
}

# codes.txt rows with valid set: {time d s}
proc valid_codes {folder} {
    set codes {}
    foreach row [measure::read_table [file join $folder codes.txt] 9] {
        lassign $row time valid ovr d s
        if {$valid} {
            lappend codes [list $time $d $s $ovr]
        }
    }
    return $codes
}

check replay_gives_difference_and_sum {
    # ring A advances 20 and 30 steps in turn, ring B 11: d is 9 and 19 in turn, s 31 and 41
    set folder [file join $scratch replay]
    file mkdir $folder
    sample_table [file join $folder samples.txt] {20 30} {11} 30
    measure::replay_logic $folder [dict create vddd 1.2 treset 201e-9]
    set codes [valid_codes $folder]
    if {[llength $codes] < 15} {
        error "only [llength $codes] valid codes"
    }
    foreach code $codes {
        lassign $code time d s ovr
        # the word of rise k moved by 20 for even k; its d comes out two rises later
        set cycle [expr {int(round(($time - 5.1) / 20.0))}]
        set want [expr {($cycle - 2) % 2 == 0 ? 9 : 19}]
        if {$d != $want || $s != $want + 22 || $ovr != 0} {
            error "code at $time ns: d $d s $s ovr $ovr, want d $want s [expr {$want + 22}] ovr 0"
        }
    }
}

check replay_holds_reset {
    # no valid code before the reset is released and two cycles have passed
    set folder [file join $scratch replay]
    set first [lindex [lindex [valid_codes $folder] 0] 0]
    if {$first < 245.0 || $first > 266.0} {
        error "first valid code at $first ns"
    }
}

check replay_refuses_missing_samples {
    set folder [file join $scratch empty]
    file mkdir $folder
    refuses {measure::replay_logic $folder [dict create vddd 1.2 treset 201e-9]} "*cannot read*"
}

check replay_refuses_missing_params {
    refuses {measure::replay_logic [file join $scratch replay] [dict create vddd 1.2]} "*treset*"
}

check replay_script_writes_codes {
    set folder [file join $scratch replay_script]
    file mkdir $folder
    write [file join $folder run.sp] ".param vddd=1.2\n.param treset=201n\n"
    sample_table [file join $folder samples.txt] {20 30} {11} 20
    lassign [post_script replay.tcl $folder] status output
    if {$status || ![string match "*replay: 20 sample words through the logic*" $output]} {
        error "exit $status: $output"
    }
    if {[llength [valid_codes $folder]] < 5} {
        error "codes.txt holds too few valid codes"
    }
}

check replay_script_refuses_missing_samples {
    set folder [file join $scratch replay_script_empty]
    file mkdir $folder
    write [file join $folder run.sp] ".param vddd=1.2\n.param treset=201n\n"
    post_refuses replay.tcl $folder "*cannot read*samples.txt*"
}

finish replay
