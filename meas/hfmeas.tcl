# ------------------------------------------------------------------------------
# hfmeas.tcl   Measurement package core and numeric helpers
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval hfmeas {
    variable boltzmann       1.380649e-23
    variable reference_temp  290.0
    variable milliwatt       1e-3
}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

proc hfmeas::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc hfmeas::Number {value what} {
    if {![is_finite $value]} {
        error "$what: '$value' is not a finite number"
    }
    return [expr {double($value)}]
}

# A bare real number is taken as a complex value with no imaginary part.
proc hfmeas::Complex {value what} {
    if {[catch {llength $value} count]} {
        error "$what: '$value' is not a complex value"
    }
    if {$count == 1} {
        return [list [Number $value $what] 0.0]
    }
    if {$count != 2} {
        error "$what: '$value' is not a complex value {re im}"
    }
    lassign $value re im
    return [list [Number $re "$what (real part)"] [Number $im "$what (imaginary part)"]]
}

proc hfmeas::Numbers {values what} {
    if {[catch {llength $values}]} {
        error "$what: not a list"
    }
    set index 0
    foreach value $values {
        if {![is_finite $value]} {
            error "$what: item $index '$value' is not a finite number"
        }
        incr index
    }
    return $values
}

# ------------------------------------------------------------------------------
# Output lines
# ------------------------------------------------------------------------------

proc hfmeas::emit {name value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_.]*$} $name]} {
        error "emit: '$name' is not a figure name"
    }
    if {![is_finite $value]} {
        error "emit $name: '$value' is not a finite number"
    }
    puts [format "%s = %.6g" $name $value]
}

# ------------------------------------------------------------------------------
# Decibels
# ------------------------------------------------------------------------------

proc hfmeas::db20 {value} {
    set magnitude [cabs $value]
    if {$magnitude <= 0.0} {
        error "db20: magnitude of '$value' is zero"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc hfmeas::db10 {value} {
    set ratio [Number $value db10]
    if {$ratio <= 0.0} {
        error "db10: power ratio '$value' is not positive"
    }
    return [expr {10.0 * log10($ratio)}]
}

# ------------------------------------------------------------------------------
# Complex arithmetic
# ------------------------------------------------------------------------------

proc hfmeas::cadd {a b} {
    lassign [Complex $a cadd] ar ai
    lassign [Complex $b cadd] br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc hfmeas::csub {a b} {
    lassign [Complex $a csub] ar ai
    lassign [Complex $b csub] br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc hfmeas::cmul {a b} {
    lassign [Complex $a cmul] ar ai
    lassign [Complex $b cmul] br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc hfmeas::cdiv {a b} {
    lassign [Complex $a cdiv] ar ai
    lassign [Complex $b cdiv] br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "cdiv: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc hfmeas::cscale {a factor} {
    lassign [Complex $a cscale] ar ai
    set factor [Number $factor "cscale factor"]
    return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
}

proc hfmeas::conj {a} {
    lassign [Complex $a conj] ar ai
    return [list $ar [expr {-$ai}]]
}

proc hfmeas::cabs {a} {
    lassign [Complex $a cabs] ar ai
    return [expr {hypot($ar, $ai)}]
}

proc hfmeas::cphase_deg {a} {
    lassign [Complex $a cphase_deg] ar ai
    if {$ar == 0.0 && $ai == 0.0} {
        error "cphase_deg: zero has no phase"
    }
    return [expr {atan2($ai, $ar) * 180.0 / acos(-1.0)}]
}

# ------------------------------------------------------------------------------
# Picks and interpolation
# ------------------------------------------------------------------------------

# The first of equal extremes is returned.
proc hfmeas::worst {sense values} {
    if {$sense ni {max min}} {
        error "worst: sense '$sense' must be max or min"
    }
    Numbers $values "worst $sense"
    if {[llength $values] == 0} {
        error "worst $sense: empty list"
    }
    set best  [lindex $values 0]
    set found 0
    set index 0
    foreach value $values {
        if {($sense eq "max" && $value > $best) || ($sense eq "min" && $value < $best)} {
            set best  $value
            set found $index
        }
        incr index
    }
    return [list [expr {double($best)}] $found]
}

# Ends are widened by 1e-9 of the span, because sweep points written by the
# simulator can miss a round frequency by the last digit.
proc hfmeas::interp {xs ys x} {
    Numbers $xs "interp abscissae"
    Numbers $ys "interp ordinates"
    set x [Number $x "interp point"]
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "interp: need two or more points and lists of equal length ($count and [llength $ys])"
    }
    set previous [lindex $xs 0]
    foreach value [lrange $xs 1 end] {
        if {$value <= $previous} {
            error "interp: abscissae are not strictly increasing at $value"
        }
        set previous $value
    }

    set first [lindex $xs 0]
    set last  [lindex $xs end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error "interp: $x is outside the range $first to $last"
    }
    set x [expr {min(max($x, $first), $last)}]

    # bisection
    set low  0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# ------------------------------------------------------------------------------
# Package parts
# ------------------------------------------------------------------------------

set hfmeas::directory [file dirname [file normalize [info script]]]
foreach hfmeas::part {raw.tcl rf.tcl signal.tcl netlist.tcl layout.tcl amplifier.tcl} {
    source [file join $hfmeas::directory $hfmeas::part]
}
unset hfmeas::part

package provide hfmeas 1.0
