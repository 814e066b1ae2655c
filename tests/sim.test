# ------------------------------------------------------------------------------
# sim.test   Known answers through ngspice runs
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*

set pi        [expr {acos(-1.0)}]
set boltzmann 1.380649e-23

# Reads the value of a .param line of a deck in tests/cases.
proc deck_param {deck name} {
    set text [hftest::read_file [file join $hftest::cases $deck]]
    if {![regexp -nocase -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        error "deck $deck sets no .param $name"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Attenuator noise figure
# ------------------------------------------------------------------------------

# F = 1 + (L - 1) T / 290 with L = 2: 1.804 at -40 C, 2.000 at 16.85 C and
# 2.235 at 85 C.
test sim-attenuator-nf {3 dB pad NF at -40, 16.85 and 85 C} -body {
    set folder [hftest::ngspice attenuator.sp]
    lmap celsius {-40 16.85 85} {
        set plots [hfmeas::raw::read [file join $folder attenuator_$celsius.raw]]
        set plot  [hfmeas::raw::plot $plots "noise spectral*"]
        hfmeas::nf_db [lindex [hfmeas::raw::vector $plot inoise_spectrum] 0] 50
    }
} -match near -result {2.5623 0.05 3.0103 0.05 3.4928 0.05}

test sim-attenuator-loss {the deck is a 3.01 dB pad} -body {
    hfmeas::db10 [deck_param attenuator.sp loss]
} -match near -result {3.0103 0.0005}

# ------------------------------------------------------------------------------
# Port match
# ------------------------------------------------------------------------------

test sim-s11-100 {100 ohm on the port reads -9.54 dB from the port voltage} -body {
    set folder [hftest::ngspice s11_port.sp]
    set plot [hfmeas::raw::plot [hfmeas::raw::read [file join $folder s11_port.raw]] "AC*"]
    set s11 [hfmeas::s11_from_port [lindex [hfmeas::raw::vector $plot v(port1)] 0] \
                                   [lindex [hfmeas::raw::vector $plot v(src1)] 0]]
    list [hfmeas::db20 $s11] [hfmeas::s11_db 100 0]
} -match near -result {-9.5424 0.0005 -9.5424 0.0005}

test sim-s11-reactive {100 ohm with 2 pF agrees with the closed form in dB and phase} -body {
    set folder [hftest::ngspice s11_port.sp]
    set plot [hfmeas::raw::plot [hfmeas::raw::read [file join $folder s11_port.raw]] "AC*"]
    set s11 [hfmeas::s11_from_port [lindex [hfmeas::raw::vector $plot v(port2)] 0] \
                                   [lindex [hfmeas::raw::vector $plot v(src2)] 0]]
    set z [hfmeas::cdiv 100.0 [list 1.0 [expr {2 * $pi * 900e6 * 100.0 * 2e-12}]]]
    set gamma [hfmeas::cdiv [hfmeas::csub $z 50.0] [hfmeas::cadd $z 50.0]]
    list [expr {[hfmeas::db20 $s11] - [hfmeas::s11_db {*}$z]}] \
         [expr {[hfmeas::cphase_deg $s11] - [hfmeas::cphase_deg $gamma]}]
} -match near -result {0.0 1e-6 0.0 1e-4}

# ------------------------------------------------------------------------------
# Cubic IIP3 in transient
# ------------------------------------------------------------------------------

# Fundamentals over ten whole periods after twenty periods of settling
proc cubic_fit {} {
    set folder [hftest::ngspice cubic.sp]
    set plot   [hfmeas::raw::plot [hfmeas::raw::read [file join $folder cubic.raw]] "Transient*"]
    set times  [hfmeas::raw::scale $plot]
    set frequency 900e6
    set t0 [expr {20.0 / $frequency}]
    set t1 [expr {30.0 / $frequency}]
    set ports {}
    set outputs {}
    foreach copy {1 2 3 4 5} {
        lappend ports   [hfmeas::fourier $times [hfmeas::raw::vector $plot v(port$copy)] $frequency $t0 $t1]
        lappend outputs [hfmeas::fourier $times [hfmeas::raw::vector $plot v(y$copy)] $frequency $t0 $t1]
    }
    return [hfmeas::compression_fit $ports $outputs]
}

test sim-cubic-iip3 {IIP3 behind 20 pF within 0.5 dB of the cubic's closed form} -body {
    set closed [hfmeas::iip3_cubic_dbm [deck_param cubic.sp a1] [deck_param cubic.sp a3]]
    set fitted [hfmeas::iip3_cubic_dbm {*}[cubic_fit]]
    list $closed [expr {$fitted - $closed}]
} -match near -result {1.2494 0.0005 0.0 0.5}

# The 20 pF and the 50 ohm termination divide the port voltage by
# |1 + 1/(j w C R)|, which raises the IIP3 at the port by 0.133 dB.
test sim-cubic-coupling {IIP3 moves by the coupling divider} -body {
    set closed [hfmeas::iip3_cubic_dbm [deck_param cubic.sp a1] [deck_param cubic.sp a3]]
    set divider [hfmeas::cabs [list 1.0 [expr {-1.0 / (2 * $pi * 900e6 * 20e-12 * 50.0)}]]]
    expr {[hfmeas::iip3_cubic_dbm {*}[cubic_fit]] - $closed - 20.0 * log10($divider)}
} -match near -result {0.0 0.05}

# ------------------------------------------------------------------------------
# Cubic IIP3 against the source EMF
# ------------------------------------------------------------------------------

# Source EMFs from the deck and output fundamentals over ten whole periods
# after twenty periods of settling
proc cubic_emf_points {} {
    set folder [hftest::ngspice cubic_emf.sp]
    set plot   [hfmeas::raw::plot [hfmeas::raw::read [file join $folder cubic_emf.raw]] "Transient*"]
    set times  [hfmeas::raw::scale $plot]
    set frequency 900e6
    set t0 [expr {20.0 / $frequency}]
    set t1 [expr {30.0 / $frequency}]
    set emfs {}
    set outputs {}
    foreach copy {1 2 3 4 5} {
        lappend emfs    [deck_param cubic_emf.sp emf$copy]
        lappend outputs [hfmeas::fourier $times [hfmeas::raw::vector $plot v(y$copy)] $frequency $t0 $t1]
    }
    return [list $emfs $outputs]
}

test sim-cubic-emf-iip3 {a fit against the source EMF gives the port closed form within 0.05 dB} -body {
    set closed [hfmeas::iip3_cubic_dbm [deck_param cubic_emf.sp a1] [deck_param cubic_emf.sp a3]]
    set fitted [hfmeas::iip3_emf_dbm {*}[hfmeas::compression_fit {*}[cubic_emf_points]]]
    list $closed [expr {$fitted - $closed}]
} -match near -result {1.2494 0.0005 0.0 0.05}

test sim-cubic-emf-slip {the same fit in the port formula reads 6.02 dB high} -body {
    set closed [hfmeas::iip3_cubic_dbm [deck_param cubic_emf.sp a1] [deck_param cubic_emf.sp a3]]
    expr {[hfmeas::iip3_cubic_dbm {*}[hfmeas::compression_fit {*}[cubic_emf_points]]] - $closed}
} -match near -result {6.0206 0.05}

test sim-cubic-emf-phasor {the phasor fit against the source EMF, as the model bench takes it, gives the port closed form} -body {
    set closed [hfmeas::iip3_cubic_dbm [deck_param cubic_emf.sp a1] [deck_param cubic_emf.sp a3]]
    lassign [hfmeas::phasor_compression_fit {*}[cubic_emf_points]] a1 a3
    expr {[hfmeas::iip3_emf_dbm [hfmeas::cabs $a1] [hfmeas::cabs $a3]] - $closed}
} -match near -result {0.0 0.05}

test sim-cubic-emf-residual {the fitted cubic follows every point within 0.001 dB} -body {
    lassign [cubic_emf_points] emfs outputs
    hfmeas::compression_residual_db $emfs $outputs {*}[hfmeas::compression_fit $emfs $outputs]
} -match near -result {0.0 0.001}

# ------------------------------------------------------------------------------
# Two-tone IIP3 in transient
# ------------------------------------------------------------------------------

# Whole periods of 10 MHz after 10 ns
proc two_tone_run {} {
    set folder [hftest::ngspice two_tone.sp]
    set plot   [hfmeas::raw::plot [hfmeas::raw::read [file join $folder two_tone.raw]] "Transient*"]
    return [list [hfmeas::raw::scale $plot] [hfmeas::raw::vector $plot v(port)] [hfmeas::raw::vector $plot v(y)]]
}

# The 40 mV tone compresses the 20 mV one, so the upper side is the worse and
# reads 1.2200 dBm, 0.03 dB under the closed form. The lower reads 1.2298 dBm.
test sim-two-tone {900 and 910 MHz through the cubic give the closed form within 0.1 dB} -body {
    lassign [two_tone_run] times ports outputs
    set emf1   [deck_param two_tone.sp emf1]
    set emf2   [deck_param two_tone.sp emf2]
    set closed [hfmeas::iip3_cubic_dbm [deck_param two_tone.sp a1] [deck_param two_tone.sp a3]]
    set result [hfmeas::two_tone $times $outputs 900e6 910e6 10e-9 110e-9 $emf1 $emf2]
    list [expr {[dict get $result iip3_dbm] - $closed}] \
         [dict get $result lower_dbm] [dict get $result upper_dbm] [dict get $result pin1_dbm]
} -match near -result {0.0 0.1 1.2298 0.005 1.2200 0.005 -23.9794 0.0005}

test sim-two-tone-port {the matched port carries half of each EMF} -body {
    lassign [two_tone_run] times ports outputs
    list [hfmeas::cabs [hfmeas::fourier $times $ports 900e6 10e-9 110e-9]] \
         [hfmeas::cabs [hfmeas::fourier $times $ports 910e6 10e-9 110e-9]]
} -match near -result {0.02 1e-6 0.01 1e-6}

# ------------------------------------------------------------------------------
# Poly resistor noise
# ------------------------------------------------------------------------------

test sim-res-high-po {a lone res_high_po shows 4kTR at 27 C} -body {
    set models [hftest::pdk_models {
        parameters_fet_tt parameters_res_nom parameters_cap_nom
        models_global models_resistors models_capacitors
    }]
    set folder [hftest::ngspice res_high_po.sp $models]
    set plots  [hfmeas::raw::read [file join $folder res_high_po.raw]]
    set op     [hfmeas::raw::plot $plots "operating*"]
    set noise  [hfmeas::raw::plot $plots "noise spectral*"]

    set resistance [expr {[lindex [hfmeas::raw::vector $op v(top)] 0] / 10e-6}]
    set density    [lindex [hfmeas::raw::vector $noise onoise_spectrum] 0]
    set thermal    [expr {4.0 * $boltzmann * 300.15 * $resistance}]
    list [expr {$resistance > 1e3 && $resistance < 1e4}] [expr {$density ** 2 / $thermal}]
} -match near -result {1 0 1.0 0.05}

test sim-pdk-unset {a missing PDK_ROOT fails clearly} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    hftest::pdk_models models_resistors
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

test sim-runner-error {an ngspice error fails the run} -body {
    hftest::ngspice bad_deck.sp
} -returnCodes error -match glob -result {ngspice*bad_deck.sp*}

test sim-runner-message {an error message fails the run though ngspice exits 0} -body {
    hftest::ngspice bad_control.sp
} -returnCodes error -match glob -result {ngspice reported an error on bad_control.sp*}

hftest::cleanup
cleanupTests
