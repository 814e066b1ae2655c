# ------------------------------------------------------------------------------
# hf_bias.tcl   Start-up injector and core current after the ramp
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

proc fail {message} {
    puts stderr "hf_bias: $message"
    exit 1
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
    set vdd   [hfmeas::Number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set plot  [hfmeas::raw::plot [hfmeas::raw::read [file join $env(SIGNOFF_DIR) hf_bias_ramp.raw]] "Transient*"]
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
    set core_ua    [expr {1e6 * $tail / $resistance}]
    set startup_ua [expr {1e6 * [hfmeas::late_mean $times $across $window] / $resistance}]
} on error message {
    fail $message
}

if {$core_ua < $dead_ua} {
    fail [format "the multiplier carries %.3g uA after the ramp, so it has not started" $core_ua]
}

hfmeas::emit core_ua    $core_ua
hfmeas::emit startup_ua $startup_ua
