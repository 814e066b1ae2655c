# ------------------------------------------------------------------------------
# signal.tcl   Transient waveform measurements
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

# Returns the samples inside [t0, t1] as {times values}, with the values at the
# window edges interpolated.
proc hfmeas::Window {times values t0 t1 what} {
    Numbers $times "$what times"
    Numbers $values "$what values"
    set t0 [Number $t0 "$what start"]
    set t1 [Number $t1 "$what end"]
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "$what: need two or more samples and lists of equal length ($count and [llength $values])"
    }
    if {$t0 >= $t1} {
        error "$what: window start $t0 is not before its end $t1"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "$what: window $t0 to $t1 is outside the run [lindex $times 0] to [lindex $times end]"
    }

    set windowTimes  {}
    set windowValues {}
    set previousTime  [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time $times value $values {
        if {$time < $previousTime} {
            error "$what: time goes backwards at $time"
        }
        if {$time > $t0 && $previousTime < $t0} {
            lappend windowTimes $t0
            lappend windowValues [expr {$previousValue + ($value - $previousValue) * ($t0 - $previousTime) / ($time - $previousTime)}]
        }
        if {$time > $t1 && $previousTime < $t1} {
            lappend windowTimes $t1
            lappend windowValues [expr {$previousValue + ($value - $previousValue) * ($t1 - $previousTime) / ($time - $previousTime)}]
        }
        if {$time >= $t0 && $time <= $t1} {
            lappend windowTimes $time
            lappend windowValues $value
        }
        set previousTime  $time
        set previousValue $value
    }
    return [list $windowTimes $windowValues]
}

# ------------------------------------------------------------------------------
# Fourier component
# ------------------------------------------------------------------------------

# Returns the peak complex amplitude {re im} of one frequency, so that
# A cos(2 pi f t + phi) gives A e^(j phi) with t the absolute run time.
proc hfmeas::fourier {times values frequency t0 t1} {
    set frequency [Number $frequency "fourier frequency"]
    if {$frequency <= 0.0} {
        error "fourier: frequency $frequency is not positive"
    }
    lassign [Window $times $values $t0 $t1 fourier] windowTimes windowValues
    set t0 [lindex $windowTimes 0]
    set t1 [lindex $windowTimes end]

    set periods [expr {($t1 - $t0) * $frequency}]
    set whole   [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 1e-6} {
        error "fourier: window $t0 to $t1 holds $periods periods, not a whole number"
    }
    set samples [llength $windowTimes]
    if {$samples < 20 * $whole} {
        error "fourier: window holds [expr {$samples / double($whole)}] samples a period, fewer than 20"
    }

    # trapezoidal rule
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set sumRe 0.0
    set sumIm 0.0
    set previousTime  [lindex $windowTimes 0]
    set previousValue [lindex $windowValues 0]
    set previousRe [expr {$previousValue * cos($omega * $previousTime)}]
    set previousIm [expr {-$previousValue * sin($omega * $previousTime)}]
    foreach time [lrange $windowTimes 1 end] value [lrange $windowValues 1 end] {
        set re [expr {$value * cos($omega * $time)}]
        set im [expr {-$value * sin($omega * $time)}]
        set step [expr {$time - $previousTime}]
        set sumRe [expr {$sumRe + 0.5 * $step * ($re + $previousRe)}]
        set sumIm [expr {$sumIm + 0.5 * $step * ($im + $previousIm)}]
        set previousTime $time
        set previousRe   $re
        set previousIm   $im
    }
    set scale [expr {2.0 / ($t1 - $t0)}]
    return [list [expr {$scale * $sumRe}] [expr {$scale * $sumIm}]]
}

# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------

proc hfmeas::peak_to_peak {times values t0 t1} {
    lassign [Window $times $values $t0 $t1 peak_to_peak] windowTimes windowValues
    return [expr {[tcl::mathfunc::max {*}$windowValues] - [tcl::mathfunc::min {*}$windowValues]}]
}

# ------------------------------------------------------------------------------
# Settled mean
# ------------------------------------------------------------------------------

# Time-weighted mean over the last span seconds of a run. Steps are uneven,
# so the samples are integrated by trapezoids, not simply averaged.
proc hfmeas::late_mean {times values span} {
    set span [Number $span "late_mean span"]
    if {$span <= 0.0} {
        error "late_mean: span $span is not positive"
    }
    set end [lindex $times end]
    lassign [Window $times $values [expr {$end - $span}] $end "late_mean"] window_times window_values
    set area 0.0
    foreach t0 [lrange $window_times 0 end-1] t1 [lrange $window_times 1 end] \
            v0 [lrange $window_values 0 end-1] v1 [lrange $window_values 1 end] {
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
    }
    return [expr {$area / $span}]
}
