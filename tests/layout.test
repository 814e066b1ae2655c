# ------------------------------------------------------------------------------
# layout.test   Gate lines of the layout logs and gate resistance
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*

proc log_file {text} {
    set path [file join [hftest::folder layout] block.log]
    hftest::write_file $path $text
    return $path
}

# ------------------------------------------------------------------------------
# Gate lines
# ------------------------------------------------------------------------------

test layout-gates {gate lines are read among other log lines} -body {
    hfmeas::layout::gates [log_file "Loading sky130A\ngate XM2 fingers 74 width_um 6 length_um 0.18 ends 2\nsize b width_um 1\ngate XMb fingers 48 width_um 5 length_um 0.5 ends 1\n"]
} -result {xm2 {74 6 0.18 2} xmb {48 5 0.5 1}}

test layout-gates-none {a log with no gate line gives an empty dict} -body {
    hfmeas::layout::gates [log_file "size b width_um 1\n"]
} -result {}

test layout-gates-garbled {a gate line with a missing field fails} -body {
    hfmeas::layout::gates [log_file "gate XM2 fingers 74 width_um 6 ends 2\n"]
} -returnCodes error -match glob -result {*line 1: unreadable gate line*}

test layout-gates-ends {three contacted ends fail} -body {
    hfmeas::layout::gates [log_file "gate XM2 fingers 74 width_um 6 length_um 0.18 ends 3\n"]
} -returnCodes error -match glob -result {*unreadable gate line*}

test layout-gates-width {a width that is no number fails} -body {
    hfmeas::layout::gates [log_file "gate XM2 fingers 74 width_um six length_um 0.18 ends 2\n"]
} -returnCodes error -match glob -result {*unreadable gate line*}

test layout-gates-missing {a missing log fails} -body {
    hfmeas::layout::gates [file join [hftest::folder layout] absent.log]
} -returnCodes error -match glob -result {*no such file*}

# ------------------------------------------------------------------------------
# Gate resistance
# ------------------------------------------------------------------------------

# 74 fingers of 6/0.18: 48.2 x 33.33 / 12 + 76 = 209.9 ohm a finger, 2.836 in all
test layout-gate-both {M2 contacted at both ends} -body {
    hfmeas::layout::gate_ohm 74 6 0.18 2
} -match near -result {2.8365 0.0005}

# one end: 48.2 x 33.33 / 3 + 152 = 687.6 ohm a finger, 9.292 in all
test layout-gate-one {M2 contacted at one end reads 3.3 times as much} -body {
    list [hfmeas::layout::gate_ohm 74 6 0.18 1] \
        [expr {[hfmeas::layout::gate_ohm 74 6 0.18 1] / [hfmeas::layout::gate_ohm 74 6 0.18 2]}]
} -match near -result {9.2916 0.0005 3.2757 0.0005}

test layout-gate-fingers {doubling the fingers halves the resistance} -body {
    expr {[hfmeas::layout::gate_ohm 11 6 0.18 2] / [hfmeas::layout::gate_ohm 22 6 0.18 2]}
} -match near -result {2.0 1e-12}

test layout-gate-ends {an end count other than 1 or 2 fails} -body {
    hfmeas::layout::gate_ohm 74 6 0.18 0
} -returnCodes error -match glob -result {*must be 1 or 2*}

test layout-gate-length {a zero gate length fails} -body {
    hfmeas::layout::gate_ohm 74 6 0 2
} -returnCodes error -match glob -result {*gate length*}

hftest::cleanup
cleanupTests
