# ------------------------------------------------------------------------------
# rf.test   Noise, match, stability and linearity formulas
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*

# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

# 4 k 290 K 50 ohm = 8.00776e-19 V^2/Hz, so 8.94861e-10 V/rtHz doubles F.
test rf-nf-double {input noise equal to the source noise gives 3.01 dB} -body {
    list [hfmeas::nf_db 8.94861e-10 50] [hfmeas::nf_db 1.789722e-9 200] [hfmeas::nf_db 0.0 50]
} -match near -result {3.0103 0.0005 3.0103 0.0005 0.0 1e-12}

test rf-nf-factor {twice the source noise power gives 4.77 dB} -body {
    hfmeas::nf_db [expr {sqrt(2.0) * 8.94861e-10}] 50
} -match near -result {4.7712 0.0005}

test rf-nf-bad-rs {a zero source resistance fails} -body {
    hfmeas::nf_db 1e-9 0
} -returnCodes error -match glob -result {*not positive*}

test rf-nf-bad-noise {a non-number fails} -body {
    hfmeas::nf_db nan 50
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------------------
# Input match
# ------------------------------------------------------------------------------

test rf-s11-100 {100 ohm and 25 ohm on 50 ohm give -9.54 dB} -body {
    list [hfmeas::s11_db 100 0] [hfmeas::s11_db 25 0] [hfmeas::s11_db 200 0 100]
} -match near -result {-9.5424 0.0005 -9.5424 0.0005 -9.5424 0.0005}

test rf-s11-reactive {50 + j50 ohm gives -6.99 dB, a pure reactance 0 dB} -body {
    list [hfmeas::s11_db 50 50] [hfmeas::s11_db 0 50]
} -match near -result {-6.9897 0.0005 0.0 1e-9}

# A 1 V EMF through 50 ohm puts 2/3 V on 100 ohm and 1/3 V on 25 ohm.
test rf-s11-port-sign {port voltage gives S11 of +1/3 on 100 ohm and -1/3 on 25 ohm} -body {
    concat [hfmeas::s11_from_port [expr {100.0 / 150.0}] 1.0] \
           [hfmeas::s11_from_port [expr {25.0 / 75.0}] 1.0]
} -match near -result {0.33333 1e-5 0.0 1e-12 -0.33333 1e-5 0.0 1e-12}

test rf-s11-port-db {100 ohm through the port voltage gives -9.54 dB} -body {
    set emf   {0.3 0.4}
    set vport [hfmeas::cscale $emf [expr {100.0 / 150.0}]]
    hfmeas::db20 [hfmeas::s11_from_port $vport $emf]
} -match near -result {-9.5424 0.0005}

# j50 ohm puts 0.5 + j0.5 V on the port, so S11 = j.
test rf-s11-port-reactive {a j50 ohm load gives S11 = j} -body {
    hfmeas::s11_from_port {0.5 0.5} 1.0
} -match near -result {0.0 1e-12 1.0 1e-12}

test rf-s11-port-zero {a zero EMF fails} -body {
    hfmeas::s11_from_port {0.5 0.0} {0 0}
} -returnCodes error -match glob -result {*EMF is zero*}

# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

# Matched 3 dB pad: S11 = S22 = 0, S21 = S12 = 1/sqrt(2), D = -1/2, so
# K = (1 + 1/4) / (2 x 1/2) = 1.25.
test rf-k-attenuator {a matched 3 dB attenuator has K = 1.25} -body {
    set s21 [expr {sqrt(0.5)}]
    hfmeas::rollett_k 0 $s21 $s21 0
} -match near -result {1.25 1e-9}

# S11 = 0.5, S22 = 0.5, S21 = 2, S12 = 0.2: D = 0.25 - 0.4 = -0.15, so
# K = (1 - 0.25 - 0.25 + 0.0225) / (2 x 0.4) = 0.653125.
test rf-k-real {a hand case with real parameters gives K = 0.653125} -body {
    hfmeas::rollett_k 0.5 0.2 2 0.5
} -match near -result {0.653125 1e-9}

# S11 = j0.5 turns D into -0.4 + j0.25, |D|^2 = 0.2225, so K = 0.903125.
test rf-k-complex {the phase of S11 enters through D} -body {
    hfmeas::rollett_k {0 0.5} {0.2 0} {2 0} {0.5 0}
} -match near -result {0.903125 1e-9}

# Matched ports with S21 = 4 and S12 = 0.01: |S12 S21| = 0.04 and |D| = 0.04,
# so K = (1 + 0.0016) / 0.08 = 12.52.
test rf-k-isolated {a matched, well isolated amplifier has a large K} -body {
    hfmeas::rollett_k 0 {0 0.01} {-4 0} 0
} -match near -result {12.52 1e-9}

test rf-k-unilateral {a unilateral two-port has no finite K} -body {
    hfmeas::rollett_k 0.3 0 4 0.3
} -returnCodes error -match glob -result {*not defined*}

test rf-k-bad {a malformed parameter fails} -body {
    hfmeas::rollett_k {1 2 3} 0.1 2 0.5
} -returnCodes error -match glob -result {*S11*}

# A matched 6 dB pad: each port sits at half its EMF, and the far port at a
# quarter, so S11 = S22 = 0, S21 = S12 = 0.5 and K = (1 + a^4) / (2 a^2).
test rf-k-copies-pad {K of a matched pad from its two driven copies} -body {
    hfmeas::rollett_k_copies 1 0.5 0.25 2 0.5 1
} -match near -result {2.125 1e-9}

# S21 = 4 and S12 = 0.1 with both ports matched give K = (1 + 0.4^2) / 0.8.
test rf-k-copies-gain {a gain in one direction, read from each copy in turn} -body {
    list [hfmeas::rollett_k_copies 1 0.5 2 1 0.05 0.5] [hfmeas::rollett_k_copies 1 0.5 0.05 1 2 0.5]
} -match near -result {1.45 1e-9 1.45 1e-9}

test rf-k-copies-zero-emf {a copy with no EMF fails} -body {
    hfmeas::rollett_k_copies 0 0.5 0.25 2 0.5 1
} -returnCodes error -match glob -result {*EMF is zero*}

# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

# (4/3)(2/20) / (2 x 50 x 1 mW) = 4/3, 1.2494 dBm; (4/3)(10/1) / 0.1 = 133.3,
# 21.249 dBm; into 100 ohm half that, 18.239 dBm.
test rf-iip3-cubic {closed-form IIP3 of known cubics} -body {
    list [hfmeas::iip3_cubic_dbm 2 -20] [hfmeas::iip3_cubic_dbm -10 1] [hfmeas::iip3_cubic_dbm 10 -1 100]
} -match near -result {1.2494 0.0005 21.2494 0.0005 18.2391 0.0005}

test rf-iip3-cubic-zero {a zero cubic term fails} -body {
    hfmeas::iip3_cubic_dbm 2 0
} -returnCodes error -match glob -result {*non-zero*}

test rf-fit-exact {the describing function of a pure cubic is fitted exactly} -body {
    set amplitudes {0.1 0.2 0.3 0.4}
    set fundamentals [lmap a $amplitudes {expr {3.0 * $a + 0.75 * -0.5 * $a ** 3}}]
    hfmeas::compression_fit $amplitudes $fundamentals
} -match near -result {3.0 1e-9 -0.5 1e-9}

test rf-fit-complex {complex fundamentals with a phase are taken by magnitude} -body {
    set amplitudes {{0.1 0.0} {0.0 0.2} 0.3}
    set fundamentals {}
    foreach a {0.1 0.2 0.3} {
        set y1 [expr {3.0 * $a + 0.75 * -0.5 * $a ** 3}]
        lappend fundamentals [list [expr {$y1 * cos(0.7)}] [expr {$y1 * sin(0.7)}]]
    }
    hfmeas::compression_fit $amplitudes $fundamentals
} -match near -result {3.0 1e-9 -0.5 1e-9}

test rf-fit-to-iip3 {fitted coefficients give the closed-form IIP3} -body {
    set amplitudes {0.02 0.05 0.08 0.11}
    set fundamentals [lmap a $amplitudes {expr {2.0 * $a + 0.75 * -20.0 * $a ** 3}}]
    hfmeas::iip3_cubic_dbm {*}[hfmeas::compression_fit $amplitudes $fundamentals]
} -match near -result {1.2494 0.0005}

test rf-fit-length {lists of unequal length fail} -body {
    hfmeas::compression_fit {0.1 0.2} {0.3}
} -returnCodes error -match glob -result {*2 amplitudes but 1 fundamentals*}

test rf-fit-singular {equal amplitudes fail} -body {
    hfmeas::compression_fit {0.1 0.1 0.1} {0.3 0.3 0.3}
} -returnCodes error -match glob -result {*singular*}

test rf-fit-zero {a zero amplitude fails} -body {
    hfmeas::compression_fit {0.0 0.1} {0.0 0.3}
} -returnCodes error -match glob -result {*zero*}

# -30 dBm in, -20 dBm fundamental, -80 dBm IM3: -30 + 60/2 = 0 dBm.
test rf-two-tone {two-tone IIP3 on hand cases} -body {
    list [hfmeas::iip3_two_tone_dbm -30 -20 -80] [hfmeas::iip3_two_tone_dbm -25 -12 -70]
} -match near -result {0.0 1e-12 4.0 1e-12}

test rf-two-tone-bad {a non-number fails} -body {
    hfmeas::iip3_two_tone_dbm -30 -20 {}
} -returnCodes error -match glob -result {*IM3*}

# ------------------------------------------------------------------------------
# Available power
# ------------------------------------------------------------------------------

# 0.04 / (8 x 50 x 1 mW) = 0.1, -10 dBm; 4 / 0.4 = 10, +10 dBm; 0.04 / 0.8 on
# 100 ohm is -13.01 dBm.
test rf-available {0.2 V and 2 V EMF on 50 ohm give -10 and +10 dBm} -body {
    list [hfmeas::available_dbm 0.2] [hfmeas::available_dbm 2] [hfmeas::available_dbm 0.2 100]
} -match near -result {-10.0 1e-9 10.0 1e-9 -13.0103 0.0005}

# 0.2 V EMF puts 0.1 V on a matched 50 ohm port, which takes 0.1 mW. The
# EMF taken as the port amplitude reads 6.02 dB more.
test rf-available-slip {available power is the power on a matched port, not EMF^2 / 2 R0} -body {
    set emf    0.2
    set port   [expr {$emf * 50.0 / (50.0 + 50.0)}]
    set onPort [expr {10.0 * log10($port ** 2 / (2.0 * 50.0) / 1e-3)}]
    set slip   [expr {10.0 * log10($emf ** 2 / (2.0 * 50.0) / 1e-3)}]
    list [expr {[hfmeas::available_dbm $emf] - $onPort}] [expr {$slip - [hfmeas::available_dbm $emf]}]
} -match near -result {0.0 1e-9 6.0206 0.0005}

test rf-available-text {a non-number fails} -body {
    hfmeas::available_dbm 0.2V
} -returnCodes error -match glob -result {available_dbm EMF: '0.2V' is not a finite number}

test rf-available-zero {a zero EMF fails} -body {
    hfmeas::available_dbm 0
} -returnCodes error -match glob -result {*EMF amplitude 0.0 is not positive}

test rf-available-negative {a negative EMF fails} -body {
    hfmeas::available_dbm -0.2
} -returnCodes error -match glob -result {*EMF amplitude -0.2 is not positive}

test rf-available-r0 {a zero source resistance fails} -body {
    hfmeas::available_dbm 0.2 0
} -returnCodes error -match glob -result {*source resistance 0.0 is not positive}

# ------------------------------------------------------------------------------
# Compression against the source EMF
# ------------------------------------------------------------------------------

# The port carries E/2, so a1 = 2, a3 = -20 at the port read A1 = 1 and
# A3 = -2.5 against the EMF, and a1 = 10, a3 = -1 read A1 = 5, A3 = -0.125.
test rf-iip3-emf {a cubic against the EMF gives the closed form at the port} -body {
    list [hfmeas::iip3_emf_dbm 1 -2.5] [hfmeas::iip3_emf_dbm -5 0.125] [hfmeas::iip3_emf_dbm 5 -0.125 100]
} -match near -result {1.2494 0.0005 21.2494 0.0005 18.2391 0.0005}

test rf-iip3-emf-slip {the port formula on an EMF fit reads 6.02 dB high} -body {
    expr {[hfmeas::iip3_cubic_dbm 1 -2.5] - [hfmeas::iip3_emf_dbm 1 -2.5]}
} -match near -result {6.0206 0.0005}

test rf-iip3-emf-fit {a port cubic fitted against the EMF gives its closed form} -body {
    set emfs {0.04 0.1 0.16 0.22}
    set fundamentals [lmap e $emfs {expr {2.0 * $e / 2 + 0.75 * -20.0 * ($e / 2) ** 3}}]
    hfmeas::iip3_emf_dbm {*}[hfmeas::compression_fit $emfs $fundamentals]
} -match near -result {1.2494 0.0005}

test rf-iip3-emf-zero {a zero coefficient fails} -body {
    hfmeas::iip3_emf_dbm 0 -2.5
} -returnCodes error -match glob -result {*non-zero*}

test rf-iip3-emf-r0 {a negative reference resistance fails} -body {
    hfmeas::iip3_emf_dbm 1 -2.5 -50
} -returnCodes error -match glob -result {*not positive*}

proc cubic_fundamentals {emfs a1 a3} {
    lmap e $emfs {expr {$a1 * $e + 0.75 * $a3 * $e ** 3}}
}

test rf-residual-exact {exact cubic data leave no residual} -body {
    set emfs {0.04 0.1 0.16 0.22}
    hfmeas::compression_residual_db $emfs [cubic_fundamentals $emfs 1.0 -2.5] 1.0 -2.5
} -match near -result {0.0 1e-9}

# The largest is taken by magnitude, so -0.5 dB beats +0.3 dB in either order.
test rf-residual-moved {points moved by 1 dB, or by +0.3 and -0.5 dB} -body {
    set emfs {0.04 0.1 0.16 0.22}
    set exact [cubic_fundamentals $emfs 1.0 -2.5]
    set results {}
    foreach moves {{0 1 0 0} {0.3 0 -0.5 0} {-0.5 0 0.3 0}} {
        set moved [lmap y $exact db $moves {expr {$y * 10 ** ($db / 20.0)}}]
        lappend results [hfmeas::compression_residual_db $emfs $moved 1.0 -2.5]
    }
    set results
} -match near -result {1.0 1e-9 0.5 1e-9 0.5 1e-9}

test rf-residual-complex {complex fundamentals with a phase are taken by magnitude} -body {
    set emfs {0.04 0.1}
    set fundamentals [lmap y [cubic_fundamentals $emfs 1.0 -2.5] {
        list [expr {$y * cos(1.1)}] [expr {$y * sin(1.1)}]
    }]
    hfmeas::compression_residual_db $emfs $fundamentals 1.0 -2.5
} -match near -result {0.0 1e-9}

test rf-residual-length {lists of unequal length fail} -body {
    hfmeas::compression_residual_db {0.1 0.2} {0.1} 1.0 -2.5
} -returnCodes error -match glob -result {*2 EMFs but 1 fundamentals*}

test rf-residual-garbled {a garbled fundamental fails} -body {
    hfmeas::compression_residual_db {0.1 0.2} {0.1 x} 1.0 -2.5
} -returnCodes error -match glob -result {*fundamental 1*}

# ------------------------------------------------------------------------------
# 1 dB compression
# ------------------------------------------------------------------------------

# a1 = 2, a3 = -20 at the port lose 1 dB where 15 A^2 / 2 = 1 - 10^(-1/20),
# A^2 = 0.0145 V^2, so P1dB = -8.386 dBm, 9.636 dB under the 1.249 dBm IIP3.
# EMFs of 2 mV to 0.4 V in 0.25 dB steps are given in a fixed shuffle.
test rf-p1db-cubic {P1dB of a pure cubic from shuffled points} -body {
    set count 185
    set emfs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend emfs [expr {0.002 * 10 ** ((41 * $k % $count) / 80.0)}]
    }
    set fundamentals [cubic_fundamentals $emfs 1.0 -2.5]
    set p1db [hfmeas::p1db_dbm $emfs $fundamentals]
    list [lindex $emfs 0] [lindex $emfs 1] $p1db [expr {[hfmeas::iip3_emf_dbm 1.0 -2.5] - $p1db}]
} -match near -result {0.002 1e-12 0.0065 0.0001 -8.3864 0.02 9.6357 0.02}

# The reference is the gain at the smallest EMF even when given last. Points
# 0.5 and 1.5 dB down at -10 and -3.98 dBm put the 1 dB point half way.
test rf-p1db-interpolated {a 1 dB point between two levels} -body {
    set emfs  {0.4 0.2 0.02}
    set gains {-1.5 -0.5 0.0}
    hfmeas::p1db_dbm $emfs [lmap e $emfs g $gains {expr {$e * 10 ** ($g / 20.0)}}]
} -match near -result {-6.9897 0.0005}

test rf-p1db-linear {a gain that never falls 1 dB fails} -body {
    hfmeas::p1db_dbm {0.02 0.2 0.4} {0.02 0.19 0.37}
} -returnCodes error -match glob -result {p1db_dbm: gain falls only 0.677 dB up to -3.98 dBm}

test rf-p1db-few {two points fail} -body {
    hfmeas::p1db_dbm {0.02 0.4} {0.02 0.3}
} -returnCodes error -match glob -result {*three or more points, got 2}

test rf-p1db-twice {an EMF given twice fails} -body {
    hfmeas::p1db_dbm {0.02 0.2 0.2} {0.02 0.19 0.15}
} -returnCodes error -match glob -result {*EMF 0.2 is given twice}

test rf-p1db-garbled {a garbled EMF fails} -body {
    hfmeas::p1db_dbm {0.02 0.2 {}} {0.02 0.19 0.15}
} -returnCodes error -match glob -result {*EMF 2*}

# ------------------------------------------------------------------------------
# Two-tone intercept
# ------------------------------------------------------------------------------

# 900 and 910 MHz over 100 ns, which holds whole periods of both tones and of
# the 890 and 920 MHz products, 80 samples to the nanosecond
proc two_tone_samples {components} {
    set pi    [expr {acos(-1.0)}]
    set steps 8000
    set times {}
    set values {}
    for {set k 0} {$k <= $steps} {incr k} {
        set t [expr {100e-9 * $k / $steps}]
        set value 0.0
        foreach {amplitude frequency} $components {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $t)}]
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

# Port cubic a1 = 2, a3 = -20 driven by half of each EMF
proc two_tone_cubic {emf1 emf2} {
    lassign [two_tone_samples [list [expr {$emf1 / 2.0}] 900e6 [expr {$emf2 / 2.0}] 910e6]] times ports
    return [list $times [lmap x $ports {expr {2.0 * $x - 20.0 * $x ** 3}}]]
}

proc two_tone_figures {result keys} {
    lmap key $keys {dict get $result $key}
}

# Port tones of 20 and 10 mV give IM3 of 15 x 0.02^2 x 0.01 = 60 uV and
# 15 x 0.02 x 0.01^2 = 30 uV. The other tone compresses each fundamental by
# (A^2 + 2 B^2) / A_ip3^2, which sets the lower side at 1.2298 dBm and the
# upper at 1.2200 dBm against the 1.2494 dBm closed form.
test rf-two-tone-cubic {stronger first tone: both sides near the closed form, the upper picked} -body {
    lassign [two_tone_cubic 0.04 0.02] times values
    set result [hfmeas::two_tone $times $values 900e6 910e6 0 100e-9 0.04 0.02]
    two_tone_figures $result {iip3_dbm lower_dbm upper_dbm pin1_dbm pin2_dbm im3_lower im3_upper}
} -match near -result {1.2200 0.0005 1.2298 0.0005 1.2200 0.0005 -23.9794 0.0005 -30.0 1e-9 60e-6 1e-10 30e-6 1e-10}

test rf-two-tone-swapped {stronger second tone: the lower side is picked} -body {
    lassign [two_tone_cubic 0.02 0.04] times values
    set result [hfmeas::two_tone $times $values 900e6 910e6 0 100e-9 0.02 0.04]
    two_tone_figures $result {iip3_dbm lower_dbm upper_dbm pin1_dbm pin2_dbm im3_lower im3_upper}
} -match near -result {1.2200 0.0005 1.2200 0.0005 1.2298 0.0005 -30.0 1e-9 -23.9794 0.0005 30e-6 1e-10 60e-6 1e-10}

# 2 x 0.02 - (3/4) 20 (0.02^3 + 2 x 0.02 x 0.01^2) = 39.82 mV
test rf-two-tone-fundamentals {fundamentals carry the compression by both tones} -body {
    lassign [two_tone_cubic 0.04 0.02] times values
    set result [hfmeas::two_tone $times $values 900e6 910e6 0 100e-9 0.04 0.02]
    two_tone_figures $result {fundamental1 fundamental2}
} -match near -result {0.03982 1e-9 0.019865 1e-9}

# Tones of 40 and 20 mV with EMFs of 40 and 20 mV: E^2 = 0.04 / IM3 x 8e-4 V^2,
# so 40 uV gives 0.8 V^2, +3.01 dBm, and 160 uV gives 0.2 V^2, -3.01 dBm.
test rf-two-tone-worst {hand-built components: the worse side is picked in both orders} -body {
    set results {}
    foreach {lower upper} {40e-6 80e-6 160e-6 20e-6} {
        lassign [two_tone_samples [list 0.04 900e6 0.02 910e6 $lower 890e6 $upper 920e6]] times values
        set result [hfmeas::two_tone $times $values 900e6 910e6 0 100e-9 0.04 0.02]
        lappend results {*}[two_tone_figures $result {iip3_dbm lower_dbm upper_dbm}]
    }
    set results
} -match near -result {-3.0103 0.0005 3.0103 0.0005 -3.0103 0.0005 -3.0103 0.0005 -3.0103 0.0005 3.0103 0.0005}

# 40 uV on both sides: the upper side, 0.4 V^2, is 0 dBm on 50 ohm and
# -3.01 dBm on 100 ohm.
test rf-two-tone-r0 {a 100 ohm source halves the available power} -body {
    lassign [two_tone_samples {0.04 900e6 0.02 910e6 40e-6 890e6 40e-6 920e6}] times values
    set result [hfmeas::two_tone $times $values 900e6 910e6 0 100e-9 0.04 0.02 100]
    two_tone_figures $result {iip3_dbm pin1_dbm}
} -match near -result {-3.0103 0.0005 -26.9897 0.0005}

test rf-two-tone-linear {a linear stage has no IM3 and fails} -body {
    lassign [two_tone_samples {0.04 900e6 0.02 910e6}] times values
    hfmeas::two_tone $times $values 900e6 910e6 0 100e-9 0.04 0.02
} -returnCodes error -match glob -result {two_tone: IM3 at 890000000.0 Hz is zero*}

test rf-two-tone-order {tones given high first fail} -body {
    lassign [two_tone_cubic 0.04 0.02] times values
    hfmeas::two_tone $times $values 910e6 900e6 0 100e-9 0.04 0.02
} -returnCodes error -match glob -result {*not in the order 0 < F1 < F2}

test rf-two-tone-emf {a zero tone EMF fails} -body {
    lassign [two_tone_cubic 0.04 0.02] times values
    hfmeas::two_tone $times $values 900e6 910e6 0 100e-9 0.04 0
} -returnCodes error -match glob -result {*must both be positive}

test rf-two-tone-window {a window of whole 900 MHz periods only fails} -body {
    lassign [two_tone_cubic 0.04 0.02] times values
    hfmeas::two_tone $times $values 900e6 910e6 0 10e-9 0.04 0.02
} -returnCodes error -match glob -result {fourier: window*not a whole number}

test rf-two-tone-garbled {a garbled sample fails} -body {
    lassign [two_tone_cubic 0.04 0.02] times values
    hfmeas::two_tone $times [lreplace $values 10 10 nan] 900e6 910e6 0 100e-9 0.04 0.02
} -returnCodes error -match glob -result {*item 10 'nan' is not a finite number}

test rf-emf-of-dbm {-10 dBm on 50 ohm is 0.2 V of EMF, and the two routines invert each other} -body {
    list [hfmeas::emf_of_dbm -10] [hfmeas::available_dbm [hfmeas::emf_of_dbm -37.3 75] 75]
} -match near -result {0.2 1e-12 -37.3 1e-9}

test rf-emf-of-dbm-bad {a non-number fails} -body {
    hfmeas::emf_of_dbm low
} -returnCodes error -match glob -result {emf_of_dbm power*}

# ------------------------------------------------------------------------------
# Phasor compression fit
# ------------------------------------------------------------------------------

# Fundamentals of Y1 = a1 E + (3/4) a3 E^3 with complex coefficients
proc phasor_points {a1 a3 emfs} {
    lmap emf $emfs {
        hfmeas::cadd [hfmeas::cscale $a1 $emf] [hfmeas::cscale $a3 [expr {0.75 * $emf ** 3}]]
    }
}

test rf-phasor-fit-exact {complex a1 and a3 are recovered from EMFs in any order} -body {
    set emfs {0.036 0.012 0.060 0.024 0.048}
    lassign [hfmeas::phasor_compression_fit $emfs [phasor_points {2.0 0.5} {-3.0 4.0} $emfs]] a1 a3
    concat $a1 $a3
} -match near -result {2.0 1e-9 0.5 1e-9 -3.0 1e-6 4.0 1e-6}

test rf-phasor-fit-quadrature {a cubic in quadrature: the phasor fit keeps the intercept, a magnitude fit loses it} -body {
    # a1 = 2 and a3 = -20j; the closed form is 10 log10((4/3)(2/20) / (8 x 50 x 1 mW)) = -4.77 dBm
    set emfs {0.01 0.02 0.03 0.04 0.05}
    set points [phasor_points {2.0 0.0} {0.0 -20.0} $emfs]
    lassign [hfmeas::phasor_compression_fit $emfs $points] a1 a3
    lassign [hfmeas::compression_fit $emfs $points] m1 m3
    list [hfmeas::iip3_emf_dbm [hfmeas::cabs $a1] [hfmeas::cabs $a3]] \
         [expr {[hfmeas::iip3_emf_dbm $m1 $m3] - [hfmeas::iip3_emf_dbm [hfmeas::cabs $a1] [hfmeas::cabs $a3]] > 10.0}]
} -match near -result {-4.7712 0.0005 1 0}

test rf-phasor-residual {zero on exact points, 1 dB for one point moved by a factor of 10^(1/20)} -body {
    set emfs {0.01 0.02 0.03}
    set points [phasor_points {2.0 0.5} {-3.0 4.0} $emfs]
    set moved [lreplace $points 1 1 [hfmeas::cscale [lindex $points 1] [expr {10 ** 0.05}]]]
    list [hfmeas::phasor_residual_db $emfs $points {2.0 0.5} {-3.0 4.0}] \
         [hfmeas::phasor_residual_db $emfs $moved {2.0 0.5} {-3.0 4.0}]
} -match near -result {0.0 1e-9 1.0 1e-9}

test rf-phasor-fit-few {two points fail} -body {
    hfmeas::phasor_compression_fit {0.01 0.02} {{0.02 0} {0.04 0}}
} -returnCodes error -match glob -result {*needs three or more points*}

test rf-phasor-fit-garbled {a garbled fundamental fails} -body {
    hfmeas::phasor_compression_fit {0.01 0.02 0.03} {{0.02 0} {x 0} {0.06 0}}
} -returnCodes error -match glob -result {*fundamental 1*not a*}

test rf-phasor-fit-singular {equal EMFs fail} -body {
    hfmeas::phasor_compression_fit {0.02 0.02 0.02} {{0.04 0} {0.04 0} {0.04 0}}
} -returnCodes error -match glob -result {*singular*}

hftest::cleanup
cleanupTests
