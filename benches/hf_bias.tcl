# ------------------------------------------------------------------------------
# hf_bias.tcl   Start-up, enable restart and off current of the bias
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# The multiplier runs at 33 to 52 uA over the corners. Below 20 uA it has not
# started, and an injector that never fired would then read as released.
set copy_current  50e-6
set window        10e-6
set dead_ua       20.0
set vdd_tolerance 0.01

# The off window ends this long before the en edge, to keep the charging
# current of the edge out of it.
set edge_guard    1e-6

proc fail {message} {
    puts stderr "hf_bias: $message"
    exit 1
}

# Trapezoidal mean over t0 to t1.
proc window_mean {times values t0 t1} {
    lassign [hfmeas::Window $times $values $t0 $t1 window_mean] window_times window_values
    set area 0.0
    foreach a [lrange $window_times 0 end-1] b [lrange $window_times 1 end] \
            u [lrange $window_values 0 end-1] v [lrange $window_values 1 end] {
        set area [expr {$area + 0.5 * ($b - $a) * ($u + $v)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# First time at which a rising waveform passes a level.
proc crossing_time {times values level} {
    foreach time $times value $values {
        if {$value >= $level} {
            return $time
        }
    }
    error "the waveform never reaches $level"
}

# Core and injector currents over the last window of one run.
proc late_figures {plot vdd} {
    global copy_current window vdd_tolerance

    set times [hfmeas::raw::vector $plot time]
    set supply [hfmeas::late_mean $times [hfmeas::raw::vector $plot v(vdd)] $window]
    if {abs($supply - $vdd) > $vdd_tolerance * $vdd} {
        error "supply at the end is $supply V, not the corner's $vdd V"
    }

    set resistance [expr {[hfmeas::late_mean $times [hfmeas::raw::vector $plot v(copy)] $window] / $copy_current}]
    if {$resistance <= 0.0} {
        error "the copy of Rs reads $resistance ohm"
    }

    set tail   [hfmeas::late_mean $times [hfmeas::raw::vector $plot v(xdut.tail)] $window]
    set across [lmap high [hfmeas::raw::vector $plot v(xdut.kick)] low [hfmeas::raw::vector $plot v(xdut.ngate)] {
        expr {$high - $low}
    }]
    return [list [expr {1e6 * $tail / $resistance}] \
                 [expr {1e6 * [hfmeas::late_mean $times $across $window] / $resistance}]]
}

proc read_plot {name} {
    global env
    return [hfmeas::raw::plot [hfmeas::raw::read [file join $env(SIGNOFF_DIR) $name]] "Transient*"]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach variable {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($variable)]} {
        fail "$variable is not set"
    }
}

try {
    set vdd [hfmeas::Number $env(SIGNOFF_VDD) SIGNOFF_VDD]

    # en high through the ramp
    lassign [late_figures [read_plot hf_bias_ramp.raw] $vdd] core_ua startup_ua

    # en low after the ramp, then rising
    set plot  [read_plot hf_bias_enable.raw]
    set times [hfmeas::raw::vector $plot time]
    set edge  [crossing_time $times [hfmeas::raw::vector $plot v(en)] [expr {0.5 * $vdd}]]
    set off_end [expr {$edge - $edge_guard}]
    set off_ua [expr {-1e6 * [window_mean $times [hfmeas::raw::vector $plot i(vsupply)] \
        [expr {$off_end - $window}] $off_end]}]
    lassign [late_figures $plot $vdd] enable_core_ua enable_startup_ua
} on error message {
    fail $message
}

foreach {run current} [list "ramp" $core_ua "enable" $enable_core_ua] {
    if {$current < $dead_ua} {
        fail [format "the multiplier carries %.3g uA at the end of the %s run, so it has not started" \
            $current $run]
    }
}

hfmeas::emit core_ua           $core_ua
hfmeas::emit startup_ua        $startup_ua
hfmeas::emit enable_core_ua    $enable_core_ua
hfmeas::emit enable_startup_ua $enable_startup_ua
hfmeas::emit off_ua            $off_ua
