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

hftest::cleanup
cleanupTests
