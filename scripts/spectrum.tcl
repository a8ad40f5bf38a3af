# Spectrum of the model's output words
# SNDR and SFDR of a coherently sampled sine in a band from DC, after a 4-term Blackman-Harris
# window. The tone and each component are taken as the 9 bins of the window's main lobe; the 4
# bins next to DC are left out as its lobe.
#
# SFDR is taken over the same band as SNDR (1 MHz in the model bench). The first-order shaped
# quantization noise rises toward half the sampling rate, so a bin outside the band is noise that
# the decimation filter removes, not a spur, while every harmonic of a 100 kHz tone up to the
# ninth lies inside the band.
package require Tcl 8.6

namespace eval spectrum {
    variable lobe 4
}

# Read one code a line
proc spectrum::read_codes {path} {
    if {![file readable $path]} {
        error "spectrum: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string is double -strict $line] || [string match -nocase *nan* $line]
                || [string match -nocase *inf* $line]} {
            error "spectrum: $path line $number: '$line' is not a number"
        }
        lappend codes $line
    }
    if {[llength $codes] == 0} {
        error "spectrum: $path holds no samples"
    }
    return $codes
}

# Apply the window
proc spectrum::window {values} {
    set count [llength $values]
    set weights {0.35875 0.48829 0.14128 0.01168}
    set result {}
    set index 0
    set step [expr {2.0 * acos(-1) / $count}]
    foreach value $values {
        set x [expr {$step * $index}]
        lappend result [expr {$value * (0.35875 - 0.48829 * cos($x) + 0.14128 * cos(2 * $x) - 0.01168 * cos(3 * $x))}]
        incr index
    }
    return $result
}

# Radix-2 FFT of a real sequence: bin powers |X_k|^2 for k = 0 .. N/2
proc spectrum::powers {values} {
    set count [llength $values]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "spectrum: $count samples, not a power of two of 16 or more"
    }
    set bits [expr {int(round(log($count) / log(2)))}]

    # bit-reversed order
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        set value $index
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($value & 1)}]
            set value [expr {$value >> 1}]
        }
        lset re $reversed [expr {double([lindex $values $index])}]
    }

    # butterflies
    set size 2
    while {$size <= $count} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * acos(-1) / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set ar [lindex $re $start]
                set ai [lindex $im $start]
                set br [lindex $re $other]
                set bi [lindex $im $other]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset re $start [expr {$ar + $tr}]
                lset im $start [expr {$ai + $ti}]
                lset re $other [expr {$ar - $tr}]
                lset im $other [expr {$ai - $ti}]
            }
        }
        set size [expr {$size * 2}]
    }

    set result {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        lappend result [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
    }
    return $result
}

# Power of the lobe around one bin, within the band
proc spectrum::lobe_power {powers bin last} {
    variable lobe
    set sum 0.0
    for {set k [expr {max($bin - $lobe, 0)}]} {$k <= min($bin + $lobe, $last)} {incr k} {
        set sum [expr {$sum + [lindex $powers $k]}]
    }
    return $sum
}

# Bin that a harmonic folds to
proc spectrum::folded {bin count} {
    set bin [expr {$bin % $count}]
    return [expr {$bin > $count / 2 ? $count - $bin : $bin}]
}

# SNDR, SFDR and harmonics of codes sampled at rate, band from DC
# Returns a dict: sndr_db, sfdr_db, tone (bin), band (last bin), harmonics {order dBc ...}.
# With cycles given, the tone must lie in that bin.
proc spectrum::measure {codes rate band {cycles 0}} {
    variable lobe
    set count [llength $codes]
    if {![string is double -strict $band] || ![string is double -strict $rate] || $band <= 0 || $band > $rate / 2.0} {
        error "spectrum: band $band is not within half the rate $rate"
    }
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set powers [powers [window [lmap code $codes {expr {$code - $mean}}]]]
    set last [expr {int(floor(double($band) / $rate * $count))}]
    if {$last < 4 * $lobe} {
        error "spectrum: the band holds $last bins, too few"
    }

    # tone: the largest bin in the band
    set tone 0
    set peak -1.0
    for {set k [expr {$lobe + 1}]} {$k <= $last} {incr k} {
        if {[lindex $powers $k] > $peak} {
            set peak [lindex $powers $k]
            set tone $k
        }
    }
    if {$cycles > 0 && $tone != $cycles} {
        error "spectrum: the largest bin is $tone, the tone was sent in bin $cycles"
    }
    if {$tone - $lobe <= $lobe} {
        error "spectrum: the tone in bin $tone meets the lobe of DC"
    }
    set signal [lobe_power $powers $tone $last]

    # noise and distortion: the band without DC's lobe and the tone's
    set rest 0.0
    set spur 0.0
    for {set k [expr {$lobe + 1}]} {$k <= $last} {incr k} {
        if {abs($k - $tone) <= $lobe} {
            continue
        }
        set rest [expr {$rest + [lindex $powers $k]}]
        set spur [expr {max($spur, [lindex $powers $k])}]
    }
    if {$rest <= 0 || $spur <= 0} {
        error "spectrum: nothing but the tone in the band"
    }

    # harmonics that fall in the band
    set harmonics {}
    for {set order 2} {$order <= 9} {incr order} {
        set bin [folded [expr {$order * $tone}] $count]
        if {$bin > $lobe && $bin <= $last && abs($bin - $tone) > $lobe} {
            lappend harmonics $order [expr {10.0 * log10([lindex $powers $bin] / $peak)}]
        }
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $rest)}] \
        sfdr_db [expr {10.0 * log10($peak / $spur)}] tone $tone band $last harmonics $harmonics]
}

# Command: tclsh scripts/spectrum.tcl CODES RATE_MHZ BAND_MHZ [CYCLES]
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign $argv path rate band cycles
        if {$band eq ""} {
            error "usage: spectrum.tcl CODES RATE_MHZ BAND_MHZ \[CYCLES\]"
        }
        if {$cycles eq ""} {
            set cycles 0
        }
        set codes [spectrum::read_codes $path]
        puts "spectrum: [llength $codes] samples from $path"
        set result [spectrum::measure $codes $rate $band $cycles]
        foreach {order level} [dict get $result harmonics] {
            puts [format "spectrum: harmonic %d at %.1f dBc" $order $level]
        }
        puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
        puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
    } message]} {
        puts stderr "spectrum: failed: $message"
        exit 1
    }
}
