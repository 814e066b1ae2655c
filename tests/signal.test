# ------------------------------------------------------------------------------
# signal.test   Waveform, pick and helper procedures
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*

# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

# Time grid of about 60 points a microsecond, each point moved by up to 0.2
# of a step with a fixed seed, so the grid is not uniform.
proc jittered_grid {stop steps} {
    expr {srand(11)}
    set step  [expr {$stop / double($steps)}]
    set times {0.0}
    for {set k 1} {$k < $steps} {incr k} {
        lappend times [expr {($k + 0.4 * (rand() - 0.5)) * $step}]
    }
    lappend times $stop
    return $times
}

set pi    [expr {acos(-1.0)}]
set times [jittered_grid 6e-6 360]

# 0.3 V at 1 MHz and 0.6 rad, a third harmonic and an offset
set tone [lmap t $times {
    expr {0.1 + 0.3 * cos(2 * $pi * 1e6 * $t + 0.6) + 0.05 * cos(2 * $pi * 3e6 * $t)}
}]
set sine [lmap t $times {expr {0.2 * sin(2 * $pi * 1e6 * $t)}}]

# ------------------------------------------------------------------------------
# Fourier component
# ------------------------------------------------------------------------------

test signal-fourier-phase {amplitude and phase of a cosine on a jittered grid} -body {
    hfmeas::fourier $times $tone 1e6 0.55e-6 3.55e-6
} -match near -result {0.24760 0.0002 0.16939 0.0002}

test signal-fourier-harmonic {the third harmonic is found and the offset is not} -body {
    concat [hfmeas::fourier $times $tone 3e6 1e-6 5e-6] [hfmeas::fourier $times $tone 2e6 1e-6 5e-6]
} -match near -result {0.05 0.0002 0.0 0.0002 0.0 0.0002 0.0 0.0002}

test signal-fourier-sine {a sine is a cosine lagging by 90 degrees} -body {
    hfmeas::fourier $times $sine 1e6 0 6e-6
} -match near -result {0.0 0.0002 -0.2 0.0002}

test signal-fourier-fraction {a window of 2.5 periods fails} -body {
    hfmeas::fourier $times $tone 1e6 1e-6 3.5e-6
} -returnCodes error -match glob -result {*not a whole number*}

test signal-fourier-sparse {fewer than 20 points a period fail} -body {
    hfmeas::fourier $times $tone 4e6 1e-6 5e-6
} -returnCodes error -match glob -result {*fewer than 20*}

test signal-fourier-outside {a window past the run fails} -body {
    hfmeas::fourier $times $tone 1e6 3e-6 7e-6
} -returnCodes error -match glob -result {*outside the run*}

test signal-fourier-length {lists of unequal length fail} -body {
    hfmeas::fourier $times [lrange $tone 1 end] 1e6 1e-6 3e-6
} -returnCodes error -match glob -result {*equal length*}

test signal-fourier-backwards {time going backwards fails} -body {
    set swapped [lreplace $times 100 101 [lindex $times 101] [lindex $times 100]]
    hfmeas::fourier $swapped $tone 1e6 1e-6 3e-6
} -returnCodes error -match glob -result {*time goes backwards*}

test signal-fourier-number {a non-number sample fails} -body {
    hfmeas::fourier $times [lreplace $tone 20 20 -nan] 1e6 1e-6 3e-6
} -returnCodes error -match glob -result {*item 20*}

# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------

test signal-p2p-inner {extremes inside the window} -body {
    hfmeas::peak_to_peak {0 1 2 3 4} {0 2 -1 3 0} 0.5 3.5
} -match near -result {4.0 1e-12}

test signal-p2p-edges {edge values are interpolated} -body {
    hfmeas::peak_to_peak {0 1 2 3 4} {0 2 -1 3 0} 0.5 1.5
} -match near -result {1.5 1e-12}

test signal-p2p-between {a window between two samples holds both edge values} -body {
    hfmeas::peak_to_peak {0 1 2 3 4} {0 2 -1 3 0} 0.25 0.75
} -match near -result {1.0 1e-12}

test signal-p2p-sine {a sine swings twice its amplitude} -body {
    hfmeas::peak_to_peak $times $sine 0 6e-6
} -match near -result {0.4 0.0002}

test signal-p2p-window {an empty window fails} -body {
    hfmeas::peak_to_peak {0 1 2} {0 1 0} 1.5 1.5
} -returnCodes error -match glob -result {*not before its end*}

# ------------------------------------------------------------------------------
# Worst-case picks
# ------------------------------------------------------------------------------

test signal-worst-max {max in both orders} -body {
    list [hfmeas::worst max {1.5 2.5}] [hfmeas::worst max {2.5 1.5}] [hfmeas::worst max {-4 -9 -1 -6}]
} -result {{2.5 1} {2.5 0} {-1.0 2}}

test signal-worst-min {min in both orders} -body {
    list [hfmeas::worst min {1.5 2.5}] [hfmeas::worst min {2.5 1.5}] [hfmeas::worst min {-4 -9 -1 -6}]
} -result {{1.5 0} {1.5 1} {-9.0 1}}

test signal-worst-tie {the first of equal extremes is picked} -body {
    list [hfmeas::worst max {2 1 2}] [hfmeas::worst min {1 2 1}]
} -result {{2.0 0} {1.0 0}}

test signal-worst-empty {an empty list fails} -body {
    hfmeas::worst max {}
} -returnCodes error -match glob -result {*empty*}

test signal-worst-text {a non-number fails} -body {
    hfmeas::worst min {1.0 abc 2.0}
} -returnCodes error -match glob -result {*item 1 'abc'*}

test signal-worst-nan {NaN fails} -body {
    hfmeas::worst max {1.0 NaN}
} -returnCodes error -match glob -result {*not a finite number*}

test signal-worst-sense {an unknown sense fails} -body {
    hfmeas::worst largest {1.0 2.0}
} -returnCodes error -match glob -result {*max or min*}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

test signal-interp {inner point and both ends} -body {
    list [hfmeas::interp {1 2 4} {10 20 0} 3] [hfmeas::interp {1 2 4} {10 20 0} 1] \
         [hfmeas::interp {1 2 4} {10 20 0} 4] [hfmeas::interp {1 2 4} {10 20 0} 1.5]
} -result {10.0 10.0 0.0 15.0}

test signal-interp-below {a point below the range fails} -body {
    hfmeas::interp {1 2 4} {10 20 0} 0.5
} -returnCodes error -match glob -result {*outside the range*}

test signal-interp-above {a point above the range fails} -body {
    hfmeas::interp {1 2 4} {10 20 0} 4.5
} -returnCodes error -match glob -result {*outside the range*}

test signal-interp-order {abscissae out of order fail} -body {
    hfmeas::interp {1 4 2} {10 20 0} 1.5
} -returnCodes error -match glob -result {*not strictly increasing*}

# ------------------------------------------------------------------------------
# Decibels and complex helpers
# ------------------------------------------------------------------------------

test signal-db {decibels of real and complex values} -body {
    list [hfmeas::db20 10] [hfmeas::db20 -0.1] [hfmeas::db20 {3 4}] [hfmeas::db10 100]
} -match near -result {20.0 1e-12 -20.0 1e-12 13.9794 0.0001 20.0 1e-12}

test signal-db-zero {zero has no decibel value} -body {
    hfmeas::db20 {0 0}
} -returnCodes error -match glob -result {*zero*}

test signal-db10-negative {a negative power ratio fails} -body {
    hfmeas::db10 -1
} -returnCodes error -match glob -result {*not positive*}

test signal-complex {complex product, quotient, magnitude and phase} -body {
    list [hfmeas::cmul {1 2} {3 4}] [hfmeas::cdiv {-5 10} {3 4}] [hfmeas::cabs {3 -4}] \
         [hfmeas::cphase_deg {0 1}] [hfmeas::cphase_deg {0 -1}] [hfmeas::conj {1 2}]
} -result {{-5.0 10.0} {1.0 2.0} 5.0 90.0 -90.0 {1.0 -2.0}}

test signal-complex-zero {division by zero fails} -body {
    hfmeas::cdiv {1 1} {0 0}
} -returnCodes error -match glob -result {*division by zero*}

# ------------------------------------------------------------------------------
# Output lines
# ------------------------------------------------------------------------------

test signal-emit {a figure prints with six significant digits} -body {
    hfmeas::emit gain_db 13.456789
    hfmeas::emit power_w 1234567
    hfmeas::emit s11_max_db -9.5
} -output "gain_db = 13.4568\npower_w = 1.23457e+06\ns11_max_db = -9.5\n"

test signal-emit-nan {NaN is never printed} -body {
    hfmeas::emit nf_db NaN
} -returnCodes error -match glob -result {*not a finite number*}

test signal-emit-inf {infinity is never printed} -body {
    hfmeas::emit k_min Inf
} -returnCodes error -match glob -result {*not a finite number*}

test signal-emit-text {text is never printed} -body {
    hfmeas::emit k_min {}
} -returnCodes error -match glob -result {*not a finite number*}

test signal-emit-name {a name with a space fails} -body {
    hfmeas::emit {gain db} 1.0
} -returnCodes error -match glob -result {*not a figure name*}

# ------------------------------------------------------------------------------
# Settled mean
# ------------------------------------------------------------------------------

test signal-late-mean-ramp {the last 2 s of v = t over 10 s average to 9} -body {
    hfmeas::late_mean {0 4 10} {0 4 10} 2
} -match near -result {9.0 1e-12}

test signal-late-mean-uneven {uneven steps are weighted by time, not by count} -body {
    hfmeas::late_mean {0 1 1.1 1.2 1.3 2} {1 1 3 3 3 3} 2
} -match near -result {1.95 1e-12}

test signal-late-mean-order {a step late in the window counts less than one early} -body {
    list [hfmeas::late_mean {0 8 8 10} {0 0 1 1} 4] [hfmeas::late_mean {0 6.5 6.5 10} {0 0 1 1} 4]
} -match near -result {0.5 1e-12 0.875 1e-12}

test signal-late-mean-short {a run shorter than the window fails} -body {
    hfmeas::late_mean {0 1 2} {1 1 1} 3
} -returnCodes error -match glob -result {*outside the run*}

test signal-late-mean-span {a zero span fails} -body {
    hfmeas::late_mean {0 1 2} {1 1 1} 0
} -returnCodes error -match glob -result {*not positive*}

test signal-late-mean-garbled {a value that is no number fails} -body {
    hfmeas::late_mean {0 1 2} {1 x 1} 1
} -returnCodes error -match glob -result {*not a finite number*}

hftest::cleanup
cleanupTests
