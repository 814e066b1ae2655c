# ------------------------------------------------------------------------------
# netlist.test   Transistor lookup by nets
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*

set core [file join $hftest::cases extracted_core.spice]

# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

test netlist-renamed {the matching device is found under its extracted names} -body {
    hfmeas::netlist::devices $core hf_core {d vout_m1 g vin s vss}
} -result {X0 X4}

test netlist-continued {a device whose pins follow an inline comment} -body {
    hfmeas::netlist::device $core HF_CORE {d vout_m1 g bias_p}
} -result X1

test netlist-model-continued {a device whose model sits on a continuation line} -body {
    hfmeas::netlist::devices $core hf_core {g x_n1 d vout}
} -result X3

test netlist-m-line {an M line is matched by its model name} -body {
    hfmeas::netlist::devices $core hf_core {D VDD G VOUT_M1 S X_N1 B VSS}
} -result m5

test netlist-resistor {a resistor on the same nets is not a transistor} -body {
    hfmeas::netlist::devices $core hf_core {d vin g vout_m1}
} -result {}

test netlist-bulk {the bulk pin narrows the match} -body {
    list [hfmeas::netlist::devices $core hf_core {b vdd}] [hfmeas::netlist::devices $core hf_core {b vss s vss}]
} -result {X1 {X0 X3 X4}}

test netlist-other-subckt {devices of another subcircuit are not returned} -body {
    hfmeas::netlist::devices $core hf_other {d vout_m1 g vin s vss}
} -result X0

# ------------------------------------------------------------------------------
# Diffusions in either order
# ------------------------------------------------------------------------------

set schematic [file join $hftest::cases fingers_schematic.spice]
set extracted [file join $hftest::cases fingers_extracted.spice]
set missing   [file join $hftest::cases fingers_missing.spice]

test netlist-swapped {fingers written source first are found with the others} -body {
    hfmeas::netlist::devices $extracted hf_stage {d out g in s vss}
} -result {X0 X1 X2 X3}

test netlist-swapped-source {a source asked for alone is found on either diffusion} -body {
    hfmeas::netlist::devices $extracted hf_stage {s out g in}
} -result {X0 X1 X2 X3}

test netlist-diffusions-once {one net cannot stand for both diffusions} -body {
    hfmeas::netlist::devices $extracted hf_stage {d vss s vss}
} -result X5

test netlist-width {total width adds metres, suffixes and plain microns} -body {
    format %.6g [hfmeas::netlist::width $extracted hf_stage {d out g in s vss}]
} -result 24

test netlist-width-multiplier {m multiplies a device's width} -setup {
    set path [file join [hftest::folder width] m.spice]
    hftest::write_file $path ".subckt hf_stage a b
X0 a b 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.18 m=3
.ends
"
} -body {
    format %.6g [hfmeas::netlist::width $path hf_stage {d a g b}]
} -result 18

test netlist-checked {every finger found gives the schematic's width} -body {
    hfmeas::netlist::checked $extracted $schematic hf_stage {d out g in s vss}
} -result {X0 X1 X2 X3}

test netlist-checked-missing {a lost finger fails the width check} -body {
    hfmeas::netlist::checked $missing $schematic hf_stage {d out g in s vss}
} -returnCodes error -match glob -result {*add up to 18 um, against 24 um*}

test netlist-width-garbled {a width that is no length fails} -setup {
    set path [file join [hftest::folder width] bad.spice]
    hftest::write_file $path ".subckt hf_stage a b\nX0 a b 0 0 sky130_fd_pr__nfet_01v8 w=six l=0.18\n.ends\n"
} -body {
    hfmeas::netlist::width $path hf_stage {d a}
} -returnCodes error -match glob -result {*width 'six' is not a length*}

test netlist-width-absent {a device with no w fails} -setup {
    set path [file join [hftest::folder width] now.spice]
    hftest::write_file $path ".subckt hf_stage a b\nX0 a b 0 0 sky130_fd_pr__nfet_01v8 l=0.18\n.ends\n"
} -body {
    hfmeas::netlist::width $path hf_stage {d a}
} -returnCodes error -match glob -result {*has no w*}

test netlist-checked-empty-schematic {a schematic with no such device fails} -body {
    hfmeas::netlist::checked $extracted $schematic hf_stage {d vdd g in}
} -returnCodes error -match glob -result {*no device of 'hf_stage' matches*}

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

test netlist-one-of-two {asking for one device when two match fails} -body {
    hfmeas::netlist::device $core hf_core {d vout_m1 g vin}
} -returnCodes error -match glob -result {*2 devices*}

test netlist-no-subckt {a missing subcircuit fails} -body {
    hfmeas::netlist::devices $core hf_bias {d a}
} -returnCodes error -match glob -result {*no subcircuit 'hf_bias'*}

test netlist-no-file {a missing file fails} -body {
    hfmeas::netlist::devices [file join $hftest::cases absent.spice] hf_core {d a}
} -returnCodes error -match glob -result {*no such file*}

test netlist-bad-pin {a pin other than d g s b fails} -body {
    hfmeas::netlist::devices $core hf_core {drain vout_m1}
} -returnCodes error -match glob -result {*not one of d g s b*}

test netlist-no-pins {an empty pin dict fails} -body {
    hfmeas::netlist::devices $core hf_core {}
} -returnCodes error -match glob -result {*not a dict*}

test netlist-short-line {a transistor line without its bulk fails} -body {
    hfmeas::netlist::devices [file join $hftest::cases bad_nets.spice] hf_bad {d d}
} -returnCodes error -match glob -result {*3 nets*}

hftest::cleanup
cleanupTests
