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
