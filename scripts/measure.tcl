# Bench measurements
package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export *
    # the project's root, where build/ lies
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Hysteresis for a ring's differential phase (buffer against its complement), in volts. The
    # phase swings +-VR, 0.45 V or more; the samplers' kickback dips it by a few millivolts where a
    # clock edge meets a crossing (3.7 mV at tt, run s2/tcnl_tt).
    variable ring_hysteresis 0.1
}

# Read a whole text file, refusing one that is not there
proc measure::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read a numeric table
# Lines starting with '#' and one leading header line of names are skipped. Every other line must
# hold exactly the same number of numbers, else the file is refused.
proc measure::read_table {path {columns 0}} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $rows] == 0 && ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field] || abs($field) > 1e300} {
                error "measure: $path line $number: '$field' is not a number"
            }
        }
        if {$columns == 0} {
            set columns [llength $fields]
        }
        if {[llength $fields] != $columns} {
            error "measure: $path line $number: [llength $fields] fields, expected $columns"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "measure: $path holds no data"
    }
    return $rows
}

# Take one column of a table
proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# Parse a SPICE number with its scale suffix
proc measure::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "measure: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "measure: '$text' has an unknown scale"
}

# Read the numeric .param values of a deck
# The last definition wins, as in ngspice. Expressions in braces are not evaluated and are skipped.
proc measure::deck_params {path} {
    if {![file readable $path]} {
        error "measure: cannot read deck $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set params [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*([^\s{}]+)} $body] {
            if {![catch {spice_number $value} number]} {
                dict set params [string tolower $name] $number
            }
        }
    }
    return $params
}

# Fetch deck parameters that must be there
proc measure::require {params args} {
    set values {}
    foreach name $args {
        if {![dict exists $params $name]} {
            error "measure: the deck sets no .param $name"
        }
        lappend values [dict get $params $name]
    }
    return $values
}

# Find rising crossings
# Times where the signal passes the threshold going up, linearly interpolated. With a hysteresis,
# a crossing counts only if the signal has fallen below threshold - hysteresis since the last one
# counted, so that a dip of a few millivolts at the crossing (a sampler's kickback at a clock edge)
# does not count one edge twice; the time is that of the first pass.
proc measure::rising_crossings {times values threshold {hysteresis 0.0}} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    if {![string is double -strict $hysteresis] || $hysteresis < 0} {
        error "measure: hysteresis $hysteresis is not a voltage of zero or more"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    set armed [expr {$previous < $threshold}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $previous_time} {
            error "measure: time runs backwards at $time"
        }
        if {$armed && $previous < $threshold && $value >= $threshold} {
            set share [expr {($threshold - $previous) / ($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
            set armed 0
        }
        if {$value < $threshold - $hysteresis} {
            set armed 1
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Mean frequency over a window
# Whole periods between the first and the last crossing inside [start, stop]. With a group, the
# periods counted are the largest whole multiple of group that fits, so that a pattern repeating
# every group periods averages out; with too few periods for one group, all are counted.
proc measure::window_frequency {crossings start stop {group 1}} {
    set inside {}
    foreach time $crossings {
        if {$time >= $start && $time <= $stop} {
            lappend inside $time
        }
    }
    if {[llength $inside] < 3} {
        error "measure: [llength $inside] crossings between $start and $stop, need 3 or more"
    }
    set periods [expr {[llength $inside] - 1}]
    if {$periods >= $group} {
        set periods [expr {$group * ($periods / $group)}]
    }
    return [expr {$periods / ([lindex $inside $periods] - [lindex $inside 0])}]
}

# Frequency from a least-squares fit of edge times
# Edge k is taken as cycle k. Each of the group phases of a repeating pattern gets its own time
# offset, so that a pattern of periods repeating every group cycles does not bias the period; with
# group 1 this is the plain line through the edges.
proc measure::edge_fit {edges {group 1}} {
    set count [llength $edges]
    if {$count < 3} {
        error "measure: $count edges are too few for a fit, need 3 or more"
    }
    set products 0.0
    set squares 0.0
    foreach {cycles times} [pattern_classes $edges $group] {
        set cycle_mean [expr {[tcl::mathop::+ {*}$cycles] / double([llength $cycles])}]
        set time_mean [expr {[tcl::mathop::+ {*}$times] / double([llength $times])}]
        foreach cycle $cycles time $times {
            set products [expr {$products + ($cycle - $cycle_mean) * ($time - $time_mean)}]
            set squares [expr {$squares + ($cycle - $cycle_mean) ** 2}]
        }
    }
    if {$squares == 0 || $products <= 0} {
        error "measure: edge times do not ascend"
    }
    return [expr {$squares / $products}]
}

# Edges split by their phase in a pattern of group cycles: {cycles times} for each phase
proc measure::pattern_classes {edges group} {
    set classes {}
    for {set phase 0} {$phase < $group} {incr phase} {
        set cycles {}
        set times {}
        for {set index $phase} {$index < [llength $edges]} {incr index $group} {
            lappend cycles $index
            lappend times [lindex $edges $index]
        }
        lappend classes $cycles $times
    }
    return $classes
}

# Edges of whole groups inside a window
# The latest edges inside [start, stop] spanning the largest whole multiple of unit cycles.
proc measure::window_edges {crossings start stop unit} {
    set inside {}
    foreach time $crossings {
        if {$time >= $start && $time <= $stop} {
            lappend inside $time
        }
    }
    set periods [expr {$unit * (max([llength $inside] - 1, 0) / $unit)}]
    if {$periods == 0} {
        error "measure: [llength $inside] edges between $start and $stop, fewer than $unit cycles"
    }
    return [lrange $inside end-$periods end]
}

# Level frequency from whole four-cycle groups
# The latest edges inside [start, stop] that span a whole multiple of two groups are fitted
# together and in their two halves, so that each half holds whole groups too. Returns the
# frequencies {all first second}.
proc measure::level_fit {crossings start stop {group 4}} {
    set used [window_edges $crossings $start $stop [expr {2 * $group}]]
    set half [expr {([llength $used] - 1) / 2}]
    return [list [edge_fit $used $group] [edge_fit [lrange $used 0 $half] $group] \
        [edge_fit [lrange $used $half end] $group]]
}

# Drift of a frequency over a window
# Edge times of the latest whole four-cycle groups inside [start, stop] are fitted with a
# quadratic in the cycle count, each phase of the pattern with its own offset. Returns the fitted
# frequency at the middle edge and its change across the edges used, scaled to the window's length.
proc measure::drift_fit {crossings start stop {group 4}} {
    set used [window_edges $crossings $start $stop $group]
    if {[llength $used] < 2 * $group + 1} {
        error "measure: [llength $used] edges between $start and $stop, fewer than [expr {2 * $group}] cycles"
    }
    set middle [expr {([llength $used] - 1) / 2.0}]

    # sums of the regressors, each removed of its mean within its phase
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set r1 0.0
    set r2 0.0
    foreach {cycles times} [pattern_classes $used $group] {
        set linear [lmap cycle $cycles {expr {$cycle - $middle}}]
        set square [lmap x $linear {expr {$x * $x}}]
        set count [expr {double([llength $cycles])}]
        set mean1 [expr {[tcl::mathop::+ {*}$linear] / $count}]
        set mean2 [expr {[tcl::mathop::+ {*}$square] / $count}]
        set mean_time [expr {[tcl::mathop::+ {*}$times] / $count}]
        foreach x1 $linear x2 $square time $times {
            set u1 [expr {$x1 - $mean1}]
            set u2 [expr {$x2 - $mean2}]
            set s11 [expr {$s11 + $u1 * $u1}]
            set s12 [expr {$s12 + $u1 * $u2}]
            set s22 [expr {$s22 + $u2 * $u2}]
            set r1 [expr {$r1 + $u1 * ($time - $mean_time)}]
            set r2 [expr {$r2 + $u2 * ($time - $mean_time)}]
        }
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    if {$determinant <= 1e-9 * $s11 * $s22} {
        error "measure: the edges between $start and $stop do not fix a quadratic"
    }
    # time = offset + period x + bend x^2 about the middle edge
    set period [expr {($r1 * $s22 - $r2 * $s12) / $determinant}]
    set bend [expr {($r2 * $s11 - $r1 * $s12) / $determinant}]
    if {$period <= 0} {
        error "measure: edge times do not ascend"
    }
    set first [expr {1.0 / ($period - 2.0 * $bend * $middle)}]
    set last [expr {1.0 / ($period + 2.0 * $bend * $middle)}]
    set covered [expr {[lindex $used end] - [lindex $used 0]}]
    return [list [expr {1.0 / $period}] [expr {($last - $first) * ($stop - $start) / $covered}]]
}

# Largest deviation from the endpoint line
# Two-point gain and offset correction through the first and last points. Returns the deviation as
# a percentage of the span and the index of the worst point.
proc measure::endpoint_deviation {xs ys} {
    set worst 0.0
    set where 0
    set index 0
    foreach residual [endpoint_residuals $xs $ys] {
        if {abs($residual) > $worst} {
            set worst [expr {abs($residual)}]
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}

# Signed deviations from the endpoint line
# The same two-point correction as endpoint_deviation; each point's deviation in percent of span.
proc measure::endpoint_residuals {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        error "measure: need three or more points with equal counts"
    }
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    set y0 [lindex $ys 0]
    set y1 [lindex $ys end]
    set span [expr {$y1 - $y0}]
    if {$x1 == $x0 || $span == 0} {
        error "measure: the end points span nothing"
    }
    set residuals {}
    foreach x $xs y $ys {
        set line [expr {$y0 + ($x - $x0) * $span / ($x1 - $x0)}]
        lappend residuals [expr {100.0 * ($y - $line) / abs($span)}]
    }
    return $residuals
}

# One Fourier coefficient of a sampled signal
# Trapezoidal sums of v cos and v sin over exactly [start, stop], with the signal interpolated at
# both ends and its mean over the window removed, so that an offset does not leak into a tone when
# the time points miss the window's ends. The window should hold a whole number of periods.
# Returns the complex amplitude {re im} of v = re cos(wt) - im sin(wt), that is, of
# Re{(re + j im) exp(jwt)}.
proc measure::fourier {times values frequency start stop} {
    set length [expr {$stop - $start}]
    if {$length <= 0} {
        error "measure: empty Fourier window"
    }
    # rounding of the last time point is forgiven, a missing stretch is not
    set slack [expr {1e-6 * $length}]
    if {[lindex $times 0] > $start + $slack || [lindex $times end] < $stop - $slack} {
        error "measure: the signal does not cover $start to $stop"
    }
    set start [expr {max($start, [lindex $times 0])}]
    set stop [expr {min($stop, [lindex $times end])}]

    # window with interpolated ends
    set window_times {}
    set window_values {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $previous_time < $start && $time > $start} {
            lappend window_times $start
            lappend window_values [expr {$previous + ($value - $previous) * ($start - $previous_time) / ($time - $previous_time)}]
        }
        if {$time >= $start && $time <= $stop} {
            lappend window_times $time
            lappend window_values $value
        }
        if {$previous_time ne "" && $previous_time < $stop && $time > $stop} {
            lappend window_times $stop
            lappend window_values [expr {$previous + ($value - $previous) * ($stop - $previous_time) / ($time - $previous_time)}]
            break
        }
        set previous_time $time
        set previous $value
    }

    # mean over the window
    set area 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            v0 [lrange $window_values 0 end-1] v1 [lrange $window_values 1 end] {
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
    }
    set mean [expr {$area / $length}]

    # sums against the tone
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set cosine 0.0
    set sine 0.0
    set previous_time ""
    foreach time $window_times value $window_values {
        set c [expr {($value - $mean) * cos($omega * $time)}]
        set s [expr {($value - $mean) * sin($omega * $time)}]
        if {$previous_time ne ""} {
            set step [expr {$time - $previous_time}]
            set cosine [expr {$cosine + 0.5 * $step * ($c + $previous_c)}]
            set sine [expr {$sine + 0.5 * $step * ($s + $previous_s)}]
        }
        set previous_time $time
        set previous_c $c
        set previous_s $s
    }
    return [list [expr {2.0 * $cosine / $length}] [expr {-2.0 * $sine / $length}]]
}

# Complex arithmetic on {re im}
proc measure::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "measure: division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc measure::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc measure::phase_deg {a} {
    lassign $a re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

# Unity-gain frequency and phase margin of a loop gain
# Tones ascending in frequency with their complex loop gains T. The first fall of |T| through 1 is
# interpolated on log frequency; the phase is unwrapped from the lowest tone. A loop gain that never
# falls through 1 within the tones is undecided and refused.
proc measure::loop_margins {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 2} {
        error "measure: need two or more tones with their gains"
    }
    set phases {}
    set previous ""
    foreach gain $gains {
        set phase [phase_deg $gain]
        if {$previous ne ""} {
            while {$phase - $previous > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous < -180} { set phase [expr {$phase + 360}] }
        }
        lappend phases $phase
        set previous $phase
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f0 [lindex $frequencies [expr {$index - 1}]]
        set f1 [lindex $frequencies $index]
        if {$f1 <= $f0} {
            error "measure: tones must ascend"
        }
        set m0 [magnitude [lindex $gains [expr {$index - 1}]]]
        set m1 [magnitude [lindex $gains $index]]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set ugf [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$index - 1}]]
            set p1 [lindex $phases $index]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            return [list $ugf [expr {180.0 + $phase}]]
        }
    }
    error "measure: the loop gain does not fall through 1 between [lindex $frequencies 0] and [lindex $frequencies end] Hz"
}

# Samples of steps
# Samples {time value}; each level starts at start + k dwell. The first settle samples of a level
# are dropped and the next count are returned, a list for each level. A level short of samples is
# refused.
proc measure::step_samples {samples start dwell levels settle count} {
    set kept {}
    for {set level 0} {$level < $levels} {incr level} {
        set from [expr {$start + $level * $dwell}]
        set to [expr {$from + $dwell}]
        set inside {}
        foreach sample $samples {
            lassign $sample time value
            if {$time > $from && $time <= $to} {
                lappend inside $value
            }
        }
        if {[llength $inside] < $settle + $count} {
            error "measure: level $level has [llength $inside] samples, needs [expr {$settle + $count}]"
        }
        lappend kept [lrange $inside $settle [expr {$settle + $count - 1}]]
    }
    return $kept
}

# Mean of a list
proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: the mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Means of steps
# The mean of each level's samples as step_samples keeps them.
proc measure::step_means {samples start dwell levels settle count} {
    set means {}
    foreach used [step_samples $samples $start $dwell $levels $settle $count] {
        lappend means [mean $used]
    }
    return $means
}

# Settling of a frequency
# Per-cycle frequencies from successive crossings, averaged over a few cycles. Returns the time
# after start at which the averaged frequency last lay outside tolerance of the final value, and
# the final value (mean over the last tail seconds). A frequency still outside within that last
# window is refused, since the run ended before it settled.
proc measure::settle_time {crossings start tail tolerance {average 4}} {
    if {[llength $crossings] < $average + 2} {
        error "measure: [llength $crossings] crossings are too few to judge settling"
    }
    set end [lindex $crossings end]
    set final [window_frequency $crossings [expr {$end - $tail}] $end]
    # Before its first crossing the ring was not running, which counts as outside.
    set last_out [expr {max($start, [lindex $crossings 0])}]
    for {set index $average} {$index < [llength $crossings]} {incr index} {
        set t0 [lindex $crossings [expr {$index - $average}]]
        set t1 [lindex $crossings $index]
        set frequency [expr {$average / ($t1 - $t0)}]
        if {abs($frequency - $final) > $tolerance * $final && $t1 > $last_out} {
            set last_out $t1
        }
    }
    # still outside inside the final window: the run ended before the ring settled
    if {$last_out > $end - $tail} {
        error [format "measure: the frequency is still outside %.2f%% of its final value %.3f us before the end" \
            [expr {100.0 * $tolerance}] [expr {($end - $last_out) * 1e6}]]
    }
    return [list [expr {$last_out - $start}] $final]
}

# Folder of the run being measured
# A post script measures $SIGNOFF_DIR, or the folder given as its first argument.
proc measure::run_folder {argv} {
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "measure: no run folder (SIGNOFF_DIR unset and no argument)"
    }
    if {![file isdirectory $folder]} {
        error "measure: $folder is not a folder"
    }
    return $folder
}

# Deck parameters of a run
# signoff writes the deck that ran as run.sp in the run folder.
proc measure::run_params {folder} {
    return [deck_params [file join $folder run.sp]]
}

# Run a measurement and fail loudly
proc measure::main {name body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$name: $message"
        puts "$name: failed: $message"
        exit 1
    }
    exit 0
}

# Print a figure as signoff reads it
proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Complex product of {re im}
proc measure::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Phasor at a frequency between two measured ones
# Log magnitude and phase are interpolated on log frequency, the phase along the shorter way round.
proc measure::interpolate_phasor {f0 a0 f1 a1 frequency} {
    if {$f0 <= 0 || $f1 <= $f0 || $frequency < $f0 || $frequency > $f1} {
        error "measure: $frequency Hz does not lie between $f0 and $f1 Hz"
    }
    set m0 [magnitude $a0]
    set m1 [magnitude $a1]
    if {$m0 == 0 || $m1 == 0} {
        error "measure: cannot interpolate a zero phasor"
    }
    set p0 [phase_deg $a0]
    set p1 [phase_deg $a1]
    while {$p1 - $p0 > 180} { set p1 [expr {$p1 - 360}] }
    while {$p1 - $p0 < -180} { set p1 [expr {$p1 + 360}] }
    set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
    set magnitude [expr {exp(log($m0) + $share * (log($m1) - log($m0)))}]
    set phase [expr {($p0 + $share * ($p1 - $p0)) * acos(-1) / 180.0}]
    return [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
}

# Loop gain from voltage and current injection
# Tv = -V(driver side) / V(load side) for a voltage in series at the break; Ti = I(into the driver) /
# I(into the load) for a current into the same point. T = (Tv Ti - 1) / (Tv + Ti + 2), which holds
# whatever the impedances on either side (Middlebrook).
proc measure::combine_injections {voltage_gain current_gain} {
    set numerator [multiply $voltage_gain $current_gain]
    lset numerator 0 [expr {[lindex $numerator 0] - 1.0}]
    lassign $voltage_gain vr vi
    lassign $current_gain cr ci
    return [divide $numerator [list [expr {$vr + $cr + 2.0}] [expr {$vi + $ci}]]]
}

# Ratio of driver to load impedance at the injection point
# From the same two gains: Zdriver / Zload = (1 + Tv) / (1 + Ti).
proc measure::impedance_ratio {voltage_gain current_gain} {
    lassign $voltage_gain vr vi
    lassign $current_gain cr ci
    return [divide [list [expr {1.0 + $vr}] $vi] [list [expr {1.0 + $cr}] $ci]]
}

# Rows of a table inside a window, with one row beyond each end
proc measure::window_rows {rows start stop} {
    set inside {}
    set before ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $start} {
            set before $row
        } elseif {$time <= $stop} {
            if {$before ne "" && [llength $inside] == 0} {
                lappend inside $before
            }
            lappend inside $row
        } else {
            lappend inside $row
            break
        }
    }
    # rounding of the last time point is forgiven, a missing stretch is not
    set slack [expr {1e-6 * ($stop - $start)}]
    if {[llength $inside] < 3 || [lindex $inside 0 0] > $start + $slack || [lindex $inside end 0] < $stop - $slack} {
        error "measure: the table does not cover $start to $stop"
    }
    return $inside
}

# Sample words as the logic takes them
# rows hold time, CLK and the 22 sampler outputs (QA0..QA10, QB0..QB10). The samplers decide at a
# rising edge of CLK and the logic registers their word at the next falling edge, so each word is
# read a lead before that falling edge. An output between 20% and 80% of the supply there is
# refused once the logic is out of reset (from the time checked_from on); before that the logic's
# sample registers are held and the word is only thresholded at half the supply. Returns
# {rise fall bits_a bits_b} per clock cycle, bits with Q10 first.
proc measure::sample_words {rows supply lead {checked_from 0.0}} {
    if {[llength [lindex $rows 0]] != 24} {
        error "measure: sample rows hold [llength [lindex $rows 0]] columns, expected 24 (time, CLK, 22 outputs)"
    }
    set times [column $rows 0]
    set clock [column $rows 1]
    set middle [expr {$supply / 2.0}]
    set rises [rising_crossings $times $clock $middle]
    set falls [rising_crossings $times [lmap value $clock {expr {-$value}}] [expr {-$middle}]]
    set low [expr {0.2 * $supply}]
    set high [expr {0.8 * $supply}]
    set words {}
    set index 0
    set count [llength $rows]
    foreach rise $rises {
        # the falling edge that ends this cycle's high phase
        while {[llength $falls] && [lindex $falls 0] <= $rise} {
            set falls [lrange $falls 1 end]
        }
        if {[llength $falls] == 0} {
            break
        }
        set fall [lindex $falls 0]
        set at [expr {$fall - $lead}]
        if {$at <= $rise} {
            error [format "measure: the clock is high for %.3f ns, not more than the lead" [expr {($fall - $rise) * 1e9}]]
        }
        while {$index + 1 < $count && [lindex $times [expr {$index + 1}]] <= $at} {
            incr index
        }
        set row [lindex $rows $index]
        set bits {}
        for {set column 2} {$column < 24} {incr column} {
            set level [lindex $row $column]
            if {$fall >= $checked_from && $level > $low && $level < $high} {
                error [format "measure: output %d at %.3f ns lies at %.3f V, between the levels" \
                    [expr {$column - 2}] [expr {$at * 1e9}] $level]
            }
            lappend bits [expr {$level >= $middle ? 1 : 0}]
        }
        set bits_a [join [lreverse [lrange $bits 0 10]] ""]
        set bits_b [join [lreverse [lrange $bits 11 21]] ""]
        lappend words [list $rise $fall $bits_a $bits_b]
    }
    if {[llength $words] == 0} {
        error "measure: no whole clock cycle in the samples"
    }
    return $words
}

# Replay a run's sample words through the logic
# Reads samples.txt in the run folder, writes words.txt and runs the logic's replay bench there,
# which writes codes.txt. The deck gives vddd and treset (the release of the logic's reset).
proc measure::replay_logic {folder params {lead 1e-9}} {
    variable root
    lassign [require $params vddd treset] supply reset
    set words [sample_words [read_table [file join $folder samples.txt] 24] $supply $lead $reset]
    set handle [open [file join $folder words.txt] w]
    foreach word $words {
        lassign $word rise fall bits_a bits_b
        puts $handle [format "%.4f %.4f %s %s" [expr {$rise * 1e9}] [expr {$fall * 1e9}] $bits_a $bits_b]
    }
    close $handle
    set image [file join $root build logic vco_replay.vvp]
    if {![file readable $image]} {
        error "measure: no logic image $image (make logic)"
    }
    file delete [file join $folder codes.txt]
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -N $image +words=words.txt +reset_ns=[expr {$reset * 1e9}] 2>@1} output]
    cd $here
    if {$status || ![regexp {replay: (\d+) words} $output -> replayed] || $replayed != [llength $words]} {
        error "measure: the logic's replay failed: $output"
    }
    return $replayed
}

# Four-cycle frequencies of a ring
# For every run of group + 1 crossings inside [start, stop]: group cycles over their time, at the
# middle of that time. The round-trip counter's pattern repeats every four cycles and drops out.
# Returns {times frequencies}.
proc measure::group_frequencies {crossings start stop {group 4}} {
    set inside {}
    foreach time $crossings {
        if {$time >= $start && $time <= $stop} {
            lappend inside $time
        }
    }
    if {[llength $inside] < $group + 8} {
        error "measure: [llength $inside] crossings between $start and $stop, too few for eight groups of $group cycles"
    }
    set times {}
    set frequencies {}
    foreach first [lrange $inside 0 end-$group] last [lrange $inside $group end] {
        if {$last <= $first} {
            error "measure: crossings do not ascend at $first"
        }
        lappend times [expr {0.5 * ($first + $last)}]
        lappend frequencies [expr {$group / ($last - $first)}]
    }
    return [list $times $frequencies]
}

# Tone of a known frequency by least squares
# Fits v = mean + slope (t - middle) + a cos(wt) + b sin(wt), so that a drift does not leak into the
# tone and the window need not hold whole periods; it must hold one period or more. The samples
# need not be evenly spaced. Returns the tone's amplitude hypot(a, b), the rms of what the fit
# leaves, and a and b.
proc measure::tone_fit {times values frequency} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 8} {
        error "measure: a tone fit needs 8 or more samples with their times"
    }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "measure: '$frequency' is not a tone frequency"
    }
    set start [lindex $times 0]
    set stop [lindex $times end]
    if {($stop - $start) * $frequency < 1.0} {
        error "measure: the window holds less than one period of $frequency Hz"
    }
    set middle [expr {0.5 * ($start + $stop)}]
    set omega [expr {2.0 * acos(-1) * $frequency}]

    # normal equations of the four regressors
    set rows {}
    foreach time $times {
        lappend rows [list 1.0 [expr {($time - $middle) / ($stop - $start)}] \
            [expr {cos($omega * $time)}] [expr {sin($omega * $time)}]]
    }
    for {set i 0} {$i < 4} {incr i} {
        set right($i) 0.0
        for {set j 0} {$j < 4} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        for {set i 0} {$i < 4} {incr i} {
            set ri [lindex $row $i]
            set right($i) [expr {$right($i) + $ri * $value}]
            for {set j 0} {$j < 4} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $ri * [lindex $row $j]}]
            }
        }
    }

    # Gauss-Jordan elimination with partial pivoting
    for {set column 0} {$column < 4} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < 4} {incr i} {
            if {abs($normal($i,$column)) > abs($normal($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($normal($pivot,$column)) < 1e-9 * $count} {
            error "measure: the tone fit is singular"
        }
        if {$pivot != $column} {
            for {set j 0} {$j < 4} {incr j} {
                set swap $normal($column,$j)
                set normal($column,$j) $normal($pivot,$j)
                set normal($pivot,$j) $swap
            }
            set swap $right($column)
            set right($column) $right($pivot)
            set right($pivot) $swap
        }
        for {set i 0} {$i < 4} {incr i} {
            if {$i == $column} {
                continue
            }
            set share [expr {$normal($i,$column) / $normal($column,$column)}]
            for {set j 0} {$j < 4} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $share * $normal($column,$j)}]
            }
            set right($i) [expr {$right($i) - $share * $right($column)}]
        }
    }
    set solution {}
    for {set i 0} {$i < 4} {incr i} {
        lappend solution [expr {$right($i) / $normal($i,$i)}]
    }

    # what the fit leaves
    set squares 0.0
    foreach row $rows value $values {
        set fitted 0.0
        foreach regressor $row coefficient $solution {
            set fitted [expr {$fitted + $regressor * $coefficient}]
        }
        set squares [expr {$squares + ($value - $fitted) ** 2}]
    }
    lassign $solution - - a b
    return [list [expr {hypot($a, $b)}] [expr {sqrt($squares / $count)}] $a $b]
}
