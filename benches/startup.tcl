# ------------------------------------------------------------------------------
# startup.tcl   Start-up figures of the bias generator
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# A multiplier that failed to start leaks nanoamperes, while a running one
# gives 30 uA or more at every corner and crossing of the ranges, so the
# pulse-started run must give more than this floor before a ratio is taken.
set running_floor_ua 10.0

set copy_current  50e-6
set window        10e-6
set vdd_tolerance 0.01

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "startup: $message"
    exit 1
}

# An extracted bias cell may name its inner nets xbias_NET.
proc bias_net {plot name} {
    foreach vector [list "v(xdut.xbias.$name)" "v(xdut.xbias_$name)"] {
        if {[dict exists [dict get $plot data] $vector]} {
            return [dict get $plot data $vector]
        }
    }
    return [hfmeas::raw::vector $plot "v(xdut.xbias.$name)"]
}

# Multiplier current, start-up current and supply power at the end of one run.
proc late_figures {path vdd} {
    global copy_current window vdd_tolerance

    set plot  [hfmeas::raw::plot [hfmeas::raw::read $path] "Transient*"]
    set times [hfmeas::raw::vector $plot time]

    set supply  [hfmeas::raw::vector $plot v(vdd)]
    set settled [hfmeas::late_mean $times $supply $window]
    if {abs($settled - $vdd) > $vdd_tolerance * $vdd} {
        error "[file tail $path]: supply at the end is $settled V, not the corner's $vdd V"
    }

    set resistance [expr {[hfmeas::late_mean $times [hfmeas::raw::vector $plot v(copy)] $window] / $copy_current}]
    if {$resistance <= 0.0} {
        error "[file tail $path]: the copy of Rb reads $resistance ohm"
    }

    set tail   [hfmeas::late_mean $times [bias_net $plot tail] $window]
    set across [lmap high [bias_net $plot kick] low [bias_net $plot ngate] {expr {$high - $low}}]
    set power  [lmap volts $supply amperes [hfmeas::raw::vector $plot i(vsupply)] {expr {-$volts * $amperes}}]

    return [dict create \
        bias_ua    [expr {1e6 * $tail / $resistance}] \
        startup_ua [expr {1e6 * [hfmeas::late_mean $times $across $window] / $resistance}] \
        power_mw   [expr {1e3 * [hfmeas::late_mean $times $power $window]}]]
}

# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

foreach variable {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($variable)]} {
        fail "$variable is not set"
    }
}
set corner $env(SIGNOFF_CORNER)

# ------------------------------------------------------------------------------
# Both runs
# ------------------------------------------------------------------------------

try {
    set vdd   [hfmeas::Number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set ramp  [late_figures [file join $env(SIGNOFF_DIR) startup_ramp.raw] $vdd]
    set kick  [late_figures [file join $env(SIGNOFF_DIR) startup_kick.raw] $vdd]
} on error message {
    fail $message
}

# ------------------------------------------------------------------------------
# Dead bias
# ------------------------------------------------------------------------------

set reference [dict get $kick bias_ua]
if {$reference <= $running_floor_ua} {
    fail [format "the pulse-started run gives %.3g uA of multiplier current at %s, not above the %.3g uA floor of a running multiplier, so the bias is dead and no ratio is taken" \
        $reference $corner $running_floor_ua]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

hfmeas::emit bias_ratio  [expr {[dict get $ramp bias_ua] / $reference}]
hfmeas::emit bias_ua     [dict get $ramp bias_ua]
hfmeas::emit ref_bias_ua $reference
hfmeas::emit startup_ua  [dict get $ramp startup_ua]
hfmeas::emit power_mw    [dict get $ramp power_mw]
