# Model fitting and parameters
package require Tcl 8.6

namespace eval model {}

# Least-squares polynomial
# Coefficients {c0 c1 ... c_degree} of y = sum c_k (x - centre)^k. The powers are scaled by the
# largest |x - centre| before the normal equations are solved, so that a span of microamps or
# volts keeps them well conditioned.
proc model::polyfit {xs ys degree {centre 0.0}} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "model: $count x values against [llength $ys] y values"
    }
    if {$count < $degree + 1} {
        error "model: $count points cannot fix a polynomial of degree $degree"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "model: '$value' is not a number"
        }
    }
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs(double($x) - $centre))}]
    }
    if {$scale == 0} {
        error "model: the points share one x"
    }
    set size [expr {$degree + 1}]

    # normal equations
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach x $xs y $ys {
        set u [expr {double($x - $centre) / $scale}]
        set powers {}
        for {set k 0} {$k < $size} {incr k} {
            lappend powers [expr {$u ** $k}]
        }
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $powers $row] * [lindex $powers $column]}]
            }
            lset matrix $row $size [expr {[lindex $matrix $row $size] + [lindex $powers $row] * $y}]
        }
    }

    # elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-12 * $count} {
            error "model: the points do not fix a polynomial of degree $degree"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set coefficients {}
    for {set k 0} {$k < $size} {incr k} {
        lappend coefficients [expr {[lindex $matrix $k $size] / [lindex $matrix $k $k] / $scale ** $k}]
    }
    return $coefficients
}

# Value of a polynomial from polyfit
proc model::polyval {coefficients x {centre 0.0}} {
    set sum 0.0
    set power 1.0
    foreach c $coefficients {
        set sum [expr {$sum + $c * $power}]
        set power [expr {$power * ($x - $centre)}]
    }
    return $sum
}

# Time constant of a first-order settling from the area behind the step
# For y rising from before to after at time start, the area between after and y over
# [start, stop] is (after - before) tau for a first-order response; a ripple averages out. A ramp
# of the step over edge seconds adds edge / 2, which is taken off.
proc model::settling_tau {times values start stop before after {edge 0.0}} {
    set step [expr {$after - $before}]
    if {$step == 0} {
        error "model: a step of zero"
    }
    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        if {$previous_time ne ""} {
            set area [expr {$area + 0.5 * (($after - $value) + ($after - $previous_value)) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$previous_time eq ""} {
        error "model: no points between $start and $stop"
    }
    set tau [expr {$area / $step - $edge / 2.0}]
    if {$tau <= 0} {
        error "model: the response leads its step (tau [format %.3g $tau] s)"
    }
    return $tau
}

# Mean of a sampled signal over [start, stop] by the trapezoidal rule
proc model::window_mean {times values start stop} {
    set area 0.0
    set covered 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        if {$previous_time ne ""} {
            set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
            set covered [expr {$covered + $time - $previous_time}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$covered <= 0} {
        error "model: no points between $start and $stop"
    }
    return [expr {$area / $covered}]
}

# Parameters the model needs, with their units
namespace eval model {
    variable names {
        CONV_I0_A_UA CONV_G1_A_UA_V CONV_G2_A_UA_V2 CONV_G3_A_UA_V3
        CONV_I0_B_UA CONV_G1_B_UA_V CONV_G2_B_UA_V2 CONV_G3_B_UA_V3
        NOISE_UV
        LOOP_TAU_A_NS LOOP_ERROR_A_UA LOOP_GAIN_A LOOP_TAU_B_NS LOOP_ERROR_B_UA LOOP_GAIN_B
        RING_I_MID_A_UA RING_F0_A_MHZ RING_F1_A_MHZ_UA RING_F2_A_MHZ_UA2 RING_F3_A_MHZ_UA3
        RING_I_MID_B_UA RING_F0_B_MHZ RING_F1_B_MHZ_UA RING_F2_B_MHZ_UA2 RING_F3_B_MHZ_UA3
        KICK_RISE_FC KICK_FALL_FC CLK_TO_Q_NS SEED
    }
}

# Write the parameter file: NAME = VALUE, one a line
proc model::write_params {path params} {
    set handle [open $path w]
    foreach name $model::names {
        if {![dict exists $params $name]} {
            close $handle
            error "model: no value for $name"
        }
        puts $handle [format "%s = %.10g" $name [dict get $params $name]]
    }
    close $handle
}

# Read the parameter file
# Every name must be there once with a finite number, and nothing else may be.
proc model::read_params {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Z][A-Z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "model: $path line $number: '$line' is not NAME = VALUE"
        }
        if {$name ni $model::names} {
            error "model: $path line $number: unknown parameter $name"
        }
        if {[dict exists $params $name]} {
            error "model: $path line $number: $name given twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "model: $path line $number: $name = '$value' is not a number"
        }
        dict set params $name $value
    }
    foreach name $model::names {
        if {![dict exists $params $name]} {
            error "model: $path gives no $name"
        }
    }
    if {[dict get $params SEED] != int([dict get $params SEED])} {
        error "model: SEED [dict get $params SEED] is not an integer"
    }
    return $params
}

# SystemVerilog include of the parameters, as the model bench reads them
proc model::write_include {path params} {
    set handle [open $path w]
    foreach name $model::names {
        set value [dict get $params $name]
        if {$name eq "SEED"} {
            puts $handle [format "localparam int P_%s = %d;" $name [expr {int($value)}]]
        } else {
            puts $handle [format "localparam real P_%s = %.10g;" $name $value]
        }
    }
    close $handle
}
