# ------------------------------------------------------------------------------
# arrays.tcl   Generator check and array geometry of the rail and decoupling
# ------------------------------------------------------------------------------

# The wiring takes the generators' geometry from each script's constants, so
# a cell of another size stops the script.
proc expect_size {name width height} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set drawn [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    if {abs([lindex $drawn 0] - $width) > 0.006 || abs([lindex $drawn 1] - $height) > 0.006} {
        error "generator cell $name is $drawn um, not $width x $height"
    }
}

# ------------------------------------------------------------------------------
# MOS capacitor rows
# ------------------------------------------------------------------------------

proc cap_column {cx k} {
    global cap_fingers cap_pitch
    return [expr {$cx + ($k - $cap_fingers / 2.0) * $cap_pitch}]
}

proc cap_finger {cx j} {
    global cap_fingers cap_pitch
    return [expr {$cx + ($j + 0.5 - $cap_fingers / 2.0) * $cap_pitch}]
}

proc cap_row {cy r} {
    global cap_rows cap_row_pitch
    return [expr {$cy + ($r - ($cap_rows - 1) / 2.0) * $cap_row_pitch}]
}

# ------------------------------------------------------------------------------
# Resistor units
# ------------------------------------------------------------------------------

proc res_head {rx k} {
    global res_units res_pitch
    return [expr {$rx + ($k - ($res_units - 1) / 2.0) * $res_pitch}]
}
