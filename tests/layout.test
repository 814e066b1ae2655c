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
    hfmeas::layout::gate_ohm 74 6 0.18 2 48.2 152
} -match near -result {2.8365 0.0005}

# one end: 48.2 x 33.33 / 3 + 152 = 687.6 ohm a finger, 9.292 in all
test layout-gate-one {M2 contacted at one end reads 3.3 times as much} -body {
    list [hfmeas::layout::gate_ohm 74 6 0.18 1 48.2 152] \
        [expr {[hfmeas::layout::gate_ohm 74 6 0.18 1 48.2 152] / [hfmeas::layout::gate_ohm 74 6 0.18 2 48.2 152]}]
} -match near -result {9.2916 0.0005 3.2757 0.0005}

test layout-gate-fingers {doubling the fingers halves the resistance} -body {
    expr {[hfmeas::layout::gate_ohm 11 6 0.18 2 48.2 152] / [hfmeas::layout::gate_ohm 22 6 0.18 2 48.2 152]}
} -match near -result {2.0 1e-12}

test layout-gate-ends {an end count other than 1 or 2 fails} -body {
    hfmeas::layout::gate_ohm 74 6 0.18 0 48.2 152
} -returnCodes error -match glob -result {*must be 1 or 2*}

test layout-gate-length {a zero gate length fails} -body {
    hfmeas::layout::gate_ohm 74 6 0 2 48.2 152
} -returnCodes error -match glob -result {*gate length*}

# ss_hot: 58.63 ohm/sq and 240.1 ohm give 58.63 x 33.33 / 12 + 120.06 = 282.9
# ohm a finger, 3.823 in all, 1.35 times the typical figure
test layout-gate-corner {sheet and contact scale the gate resistance} -body {
    list [hfmeas::layout::gate_ohm 74 6 0.18 2 58.63 240.1] \
        [expr {[hfmeas::layout::gate_ohm 74 6 0.18 2 58.63 240.1] / [hfmeas::layout::gate_ohm 74 6 0.18 2 48.2 152]}]
} -match near -result {3.8229 0.0005 1.3478 0.0005}

test layout-gate-contact {doubling the contact alone adds half a contact a finger} -body {
    expr {[hfmeas::layout::gate_ohm 1 6 0.18 2 48.2 304] - [hfmeas::layout::gate_ohm 1 6 0.18 2 48.2 152]}
} -match near -result {76.0 1e-9}

test layout-gate-sheet {a zero sheet resistance fails} -body {
    hfmeas::layout::gate_ohm 74 6 0.18 2 0 152
} -returnCodes error -match glob -result {*poly sheet resistance*}

# ------------------------------------------------------------------------------
# Gate poly at the corner
# ------------------------------------------------------------------------------

proc poly_run {corner temp} {
    set models [hftest::pdk_models [list parameters_res_$corner models_resistors]]
    set extras [list {*}$models corner.spice ".temp $temp\n" \
        poly_lines.spice "[hfmeas::layout::poly_lines]\n" \
        poly_control.txt "[join [hfmeas::layout::poly_writes poly.raw] \n]\n"]
    set folder [hftest::ngspice poly_corner.sp $extras]
    return [hfmeas::layout::poly_read [file join $folder poly.raw]]
}

# The kit's nominal 48.2 ohm/sq and 145 ohm at 30 C. At 27 C the contact reads
# 145 (1 - 3 x 1.249e-3) = 144.46 ohm.
test layout-poly-nominal {the kit's nominal sheet and contact at 27 C} -body {
    poly_run nom 27
} -match near -result {48.2 0.01 144.46 0.02}

# High corner at 85 C: 55.6 (1 + 8.916e-4 x 58 + 8.443e-7 x 58^2) = 58.633, and
# 229 (1 + 1.249e-3 x 55 - 6.647e-6 x 55^2) = 240.13
test layout-poly-high-hot {the high resistor corner at 85 C} -body {
    poly_run high 85
} -match near -result {58.633 0.01 240.13 0.05}

test layout-poly-low-cold {the low resistor corner at -40 C reads lower than nominal} -body {
    lassign [poly_run low -40] sheet contact
    list [expr {$sheet < 42.1}] [expr {$contact < 61}] [expr {$sheet > 38}] [expr {$contact > 50}]
} -result {1 1 1 1}

test layout-poly-missing {a missing file fails} -body {
    hfmeas::layout::poly_read [file join [hftest::folder layout] absent.raw]
} -returnCodes error -match glob -result {*no file*}

hftest::cleanup
cleanupTests
