# Supply rejection
# The tone of the supply ripple in the rings' frequency difference. Each ring's frequency is taken
# over four cycles, so that the round-trip counter's pattern, which repeats every four cycles and
# whose aliases in a 50 MHz first difference land near the ripple, drops out. The four-cycle mean
# scales a tone by sin(x) / x, x = 4 pi f / fring, which is divided out of each ring before the
# difference.
# Full scale is the difference's span from -FS to +FS, so a sine from -FS to +FS reads 0 dBFS.
source [file join [file dirname [info script]] measure.tcl]

# Tone phasor of one ring's four-cycle frequency: {re im floor count}, the tone being
# re cos(wt) + im sin(wt)
proc ring_tone {crossings start stop ripple} {
    lassign [measure::group_frequencies $crossings $start $stop 4] times frequencies
    lassign [measure::tone_fit $times $frequencies $ripple] - floor a b
    set mean [measure::mean $frequencies]
    set x [expr {4.0 * acos(-1) * $ripple / $mean}]
    set gain [expr {sin($x) / $x}]
    return [list [expr {$a / $gain}] [expr {$b / $gain}] $floor [llength $times]]
}

measure::main psrr {
    set folder [measure::run_folder $argv]
    set params [measure::run_params $folder]

    # span windows: given, or the long or short one as the deck picks it by its supply
    if {![dict exists $params tspan]} {
        lassign [measure::require $params vdd vdd_long tspan_short tspan_long] supply long_below short long
        dict set params tspan [expr {$supply < $long_below ? $long : $short}]
    }
    lassign [measure::require $params tstart twindow tguard tsettle tedge tspan ripple_hz] \
        start window guard settle edge span_window ripple
    if {$guard < 0} {
        error "the step comes before the window's end"
    }
    set rows [measure::read_table [file join $folder psrr_wave.txt] 3]
    set times [measure::column $rows 0]
    set crossings_a [measure::rising_crossings $times [measure::column $rows 1] 0.0 $measure::ring_hysteresis]
    set crossings_b [measure::rising_crossings $times [measure::column $rows 2] 0.0 $measure::ring_hysteresis]

    # the levels: the tone's window, then -FS and +FS
    set stop [expr {$start + $window}]
    set low_from [expr {$stop + $guard + $edge + $settle}]
    set low_to [expr {$low_from + $span_window}]
    set high_from [expr {$low_to + $edge + $settle}]
    set high_to [expr {$high_from + $span_window}]
    if {abs($high_to - [lindex $times end]) > $edge} {
        error [format "the wave ends at %.4f us, the levels at %.4f us" [expr {[lindex $times end] * 1e6}] [expr {$high_to * 1e6}]]
    }

    # each ring's tone over the window
    foreach ring {A B} crossings [list $crossings_a $crossings_b] {
        if {[llength $crossings] == 0 || [lindex $crossings 0] > $start - $settle} {
            set first [expr {[llength $crossings] ? [format "%.3f us" [expr {[lindex $crossings 0] * 1e6}]] : "never"}]
            error "ring $ring first runs at $first, less than [expr {$settle * 1e6}] us before the window"
        }
        lassign [ring_tone $crossings $start $stop $ripple] re($ring) im($ring) scatter($ring) groups($ring)
    }
    set tone [expr {hypot($re(A) - $re(B), $im(A) - $im(B))}]
    set common [expr {0.5 * hypot($re(A) + $re(B), $im(A) + $im(B))}]
    set floor [expr {hypot($scatter(A), $scatter(B))}]

    # span of the difference from -FS to +FS, and the window's place in it
    set low [expr {[measure::window_frequency $crossings_a $low_from $low_to 4] - [measure::window_frequency $crossings_b $low_from $low_to 4]}]
    set high [expr {[measure::window_frequency $crossings_a $high_from $high_to 4] - [measure::window_frequency $crossings_b $high_from $high_to 4]}]
    set middle [expr {[measure::window_frequency $crossings_a $start $stop 4] - [measure::window_frequency $crossings_b $start $stop 4]}]
    set span [expr {$high - $low}]
    if {$span <= 0} {
        error [format "the difference does not rise from -FS (%.4f MHz) to +FS (%.4f MHz)" [expr {$low / 1e6}] [expr {$high / 1e6}]]
    }

    # tones against a full-scale sine's amplitude
    set full [expr {0.5 * $span}]
    puts [format "span %.4f MHz (-FS %.4f, +FS %.4f), tone %.3f kHz, common %.3f kHz, four-cycle scatter %.3f kHz rms (%d and %d groups)" \
        [expr {$span / 1e6}] [expr {$low / 1e6}] [expr {$high / 1e6}] [expr {$tone / 1e3}] \
        [expr {$common / 1e3}] [expr {$floor / 1e3}] $groups(A) $groups(B)]
    measure::figure ripple_mhz [expr {$ripple / 1e6}]
    measure::figure tone_dbfs [expr {20.0 * log10(max($tone, 1e-30) / $full)}]
    # the tone's phase against the ripple's sine, so that the tones of the blocks' supplies add up
    measure::figure tone_deg [expr {atan2($re(A) - $re(B), $im(A) - $im(B)) * 180.0 / acos(-1)}]
    measure::figure common_dbfs [expr {20.0 * log10(max($common, 1e-30) / $full)}]
    measure::figure common_deg [expr {atan2($re(A) + $re(B), $im(A) + $im(B)) * 180.0 / acos(-1)}]
    # the difference's four-cycle scatter, rms; a tone read from n groups is uncertain by about
    # this times sqrt(2 / n)
    measure::figure floor_dbfs [expr {20.0 * log10(max($floor, 1e-30) / $full)}]
    measure::figure span_mhz [expr {$span / 1e6}]
    # where the window's input lies in the span: 0.75 at half of +FS
    measure::figure level_share [expr {($middle - $low) / $span}]
}
