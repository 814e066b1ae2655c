# ------------------------------------------------------------------------------
# hf_rail.tcl   Layout of the bleed's filtered supply rail
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] include drawing.tcl]
source [file join [file dirname [info script]] include arrays.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Coordinates in um from the block's lower left corner. The block lies flat
# above hf_match and hf_cancel, with its left edge on the macro's. vddb leaves
# the bottom edge at the x of hf_cancel's vddb riser, which the macro extends
# up to it, and vss runs up the left edge under the macro's vss_in strap.
set block_width   302.4
set vss_riser     {0.0 2.2}
set vddb_pin      {295.5 298.5}
set bar_end       301.9

# The vddb plate and the vdd bus start 0.4 um right of the riser, the
# spacing that metal 4 wider than 3 um needs (met4.5b).
set bar_start     2.6

# Only the vddb pin and the vss riser reach the bottom edge, so that the
# macro's vbp lane and via stacks below it keep their spacing.
set bottom_margin 0.3

# Capacitor array: three generator cells of one row each, stacked so that
# their guard rings coincide. One cell of three rows would leave the middle
# row's diffusion more than 15 um from a tap (LU.2).
set cap_rows      3
set cap_fingers   70
set cap_w         20.0
set cap_l         4.0
set cap_left      0.4

# resistor array, one generator cell of 24 units, right-aligned over the
# capacitor
set res_units     24
set res_l         3.0
set res_right     300.0
set res_gap       1.0
set top_margin    0.3

# generator geometry, read from the kit's cells: finger pitch, gate head and
# guard ring beyond the diffusion, resistor head pitch and extent
set cap_pitch     4.29
set cap_head      0.275
set cap_ring      0.785
set cap_ring_side 0.57
set cap_row_pitch [expr {$cap_w + 2 * $cap_ring}]
set res_pitch     1.89
set res_head      {1.445 3.55}
set res_head_half 0.655
set res_ring      {23.005 4.145}
set res_half      {23.27 4.41}

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

# The bleed's current at the highest-current crossing (ff, 1.98 V, 85 C, low
# resistors), as in hf_cancel. The capacitor carries no DC current.
set bleed_ma 3.61
set unit_ma  [expr {$bleed_ma / $res_units}]

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# Every diffusion column is on vss. Each takes a via 1 column along its whole
# length into one metal 2 sheet a row, which runs left under the vss riser.
# The guard rings join the sheets on their left side. A sheet keeps 0.28 um
# from the gate bars, because it is wider than 3 um (met2.3b).
proc cap_sheets {cx cy} {
    global cap_rows cap_fingers cap_w cap_ring_side vss_riser
    set half [expr {$cap_w / 2.0 - 0.12}]
    set ring_x [expr {[cap_column $cx 0] - $cap_ring_side}]
    set right [expr {[cap_column $cx $cap_fingers] + 0.2}]
    for {set r 0} {$r < $cap_rows} {incr r} {
        set yr [cap_row $cy $r]
        set y1 [expr {$yr - $half}]
        set y2 [expr {$yr + $half}]
        for {set k 0} {$k <= $cap_fingers} {incr k} {
            set x [cap_column $cx $k]
            rect metal1 [expr {$x - 0.16}] [expr {$y1 + 0.05}] [expr {$x + 0.16}] [expr {$y2 - 0.05}]
            rect via1   [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
        }
        rect metal2 [expr {[lindex $vss_riser 0] + 0.1}] $y1 $right $y2
        rect via2   [expr {[lindex $vss_riser 0] + 0.16}] [expr {$y1 + 0.1}] \
            [expr {[lindex $vss_riser 1] - 0.1}] [expr {$y2 - 0.1}]

        # ring to the sheet
        rect mcon   [expr {$ring_x - 0.085}] [expr {$y1 + 0.1}] [expr {$ring_x + 0.085}] [expr {$y2 - 0.1}]
        rect metal1 [expr {$ring_x - 0.145}] [expr {$y1 + 0.05}] [expr {$ring_x + 0.145}] [expr {$y2 - 0.05}]
        rect via1   [expr {$ring_x - 0.13}]  [expr {$y1 + 0.1}] [expr {$ring_x + 0.13}] [expr {$y2 - 0.1}]
    }
}

# Gate bars on metal 1 over the poly heads at both ends of every row, one bar
# over both heads and the shared ring between two rows. Each is doubled on
# metal 2 and metal 3, and via 3 along its whole length takes it up to the
# vddb plate.
proc cap_bars {cx cy} {
    global cap_rows cap_fingers cap_w cap_head bar_start bar_end
    set half [expr {$cap_w / 2.0}]
    set bars {}
    lappend bars [list [expr {[cap_row $cy 0] - $half - $cap_head - 0.255}] \
        [expr {[cap_row $cy 0] - $half - $cap_head + 0.115}]]
    for {set r 0} {$r < $cap_rows - 1} {incr r} {
        lappend bars [list [expr {[cap_row $cy $r] + $half + $cap_head - 0.115}] \
            [expr {[cap_row $cy [expr {$r + 1}]] - $half - $cap_head + 0.115}]]
    }
    set last [cap_row $cy [expr {$cap_rows - 1}]]
    lappend bars [list [expr {$last + $half + $cap_head - 0.115}] \
        [expr {$last + $half + $cap_head + 0.255}]]

    set left  [expr {[cap_finger $cx 0] - 1.98}]
    set right [expr {[cap_finger $cx [expr {$cap_fingers - 1}]] + 1.98}]
    foreach bar $bars {
        lassign $bar y1 y2
        set middle [expr {($y1 + $y2) / 2.0}]
        rect metal1 $left $y1 $right $y2
        rect via1   [expr {$left + 0.06}] [expr {$middle - 0.13}] [expr {$right - 0.06}] [expr {$middle + 0.13}]
        rect metal2 $left $y1 $bar_end $y2
        set m3 [list [expr {min($y1, $middle - 0.3)}] [expr {max($y2, $middle + 0.3)}]]
        rect metal3 $bar_start [lindex $m3 0] $bar_end [lindex $m3 1]
        rect via2   [expr {$bar_start + 0.1}] [expr {$middle - 0.14}] [expr {$right - 0.1}] [expr {$middle + 0.14}]
        rect via3   [expr {$bar_start + 0.06}] [expr {$middle - 0.16}] [expr {$bar_end - 0.06}] [expr {$middle + 0.16}]
    }
}

# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

# Heads of one end (side +1 top, -1 bottom) under a metal 2 bar with a via 1
# block on each head, doubled on metal 3. Returns the bar's span.
proc res_bar {rx ry side x_end} {
    global res_units res_head res_head_half
    lassign $res_head near far
    set y1 [expr {$ry + $side * $near}]
    set y2 [expr {$ry + $side * $far}]
    set b1 [expr {min($y1, $y2)}]
    set b2 [expr {max($y1, $y2)}]
    for {set k 0} {$k < $res_units} {incr k} {
        set x [res_head $rx $k]
        rect via1 [expr {$x - $res_head_half + 0.06}] [expr {$b1 + 0.1}] \
            [expr {$x + $res_head_half - 0.06}] [expr {$b2 - 0.1}]
    }
    set left  [expr {[res_head $rx 0] - $res_head_half}]
    set right [expr {max([res_head $rx [expr {$res_units - 1}]] + $res_head_half, $x_end)}]
    rect metal2 $left $b1 $right $b2
    rect metal3 $left $b1 $right $b2
    return [list $left $b1 $right $b2]
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc draw {} {
    global block_width vss_riser vddb_pin bar_start bar_end bottom_margin top_margin
    global cap_rows cap_fingers cap_w cap_l cap_left cap_pitch cap_row_pitch cap_ring
    global res_units res_l res_right res_gap res_ring res_half res_head_half
    global bleed_ma unit_ma

    load hf_rail -force
    units internal
    snap internal

    # --------------------------------------------------------------------------
    # C_rail
    # --------------------------------------------------------------------------

    set cap_half_w [expr {$cap_fingers / 2.0 * $cap_pitch + 0.57 + 0.265}]
    set cap_half_h [expr {($cap_rows - 1) / 2.0 * $cap_row_pitch + $cap_w / 2.0 + $cap_ring + 0.265}]
    set cx [expr {$cap_left + $cap_half_w}]
    set cy [expr {$bottom_margin + $cap_half_h}]
    for {set r 0} {$r < $cap_rows} {incr r} {
        place xc[expr {$r + 1}] sky130_fd_pr__nfet_01v8 $cx [cap_row $cy $r] w $cap_w l $cap_l nf $cap_fingers guard 1
    }
    expect_size xc1 [expr {2.0 * $cap_half_w}] [expr {$cap_w + 2.0 * ($cap_ring + 0.265)}]
    cap_sheets $cx $cy
    cap_bars $cx $cy
    set cap_top [expr {$cy + $cap_half_h}]

    # --------------------------------------------------------------------------
    # R_rail
    # --------------------------------------------------------------------------

    lassign $res_half res_half_w res_half_h
    set rx [expr {$res_right - $res_half_w}]
    set ry [expr {$cap_top + $res_gap + $res_half_h}]
    place xr sky130_fd_pr__res_high_po_1p41 $rx $ry l $res_l nx $res_units
    expect_size xr [expr {2.0 * $res_half_w}] [expr {2.0 * $res_half_h}]
    set vddb_bar [res_bar $rx $ry -1 [expr {[res_head $rx [expr {$res_units - 1}]] + $res_head_half}]]
    set vdd_bar  [res_bar $rx $ry  1 [expr {[res_head $rx [expr {$res_units - 1}]] + $res_head_half}]]

    # vdd: the top bar up to a metal 4 bus along the top edge
    lassign $vdd_bar v1 v2 v3 v4
    set top [expr {$ry + $res_half_h + $top_margin}]
    set vdd_via [list [expr {$v1 + 0.1}] [expr {$v2 + 0.1}] [expr {$v3 - 0.1}] [expr {$v4 - 0.1}]]
    rect via2 {*}$vdd_via
    rect via3 {*}$vdd_via
    rect metal4 $bar_start $v2 $block_width $top

    # vddb: the bottom bar down to a metal 4 plate over the whole capacitor,
    # which joins every gate bar along its length and narrows to the pin at
    # the bottom edge
    lassign $vddb_bar b1 b2 b3 b4
    set vddb_via [list [expr {$b1 + 0.1}] [expr {$b2 + 0.1}] [expr {$b3 - 0.1}] [expr {$b4 - 0.1}]]
    rect via2 {*}$vddb_via
    rect via3 {*}$vddb_via
    rect metal4 $bar_start $bottom_margin $bar_end $b4
    rect metal4 [lindex $vddb_pin 0] 0 [lindex $vddb_pin 1] $bottom_margin

    # vss: the riser along the whole left edge on metal 3 and metal 4, where
    # the macro's strap above reaches it, and the resistor's guard ring joined
    # to it on metal 2 at the ring's left side
    lassign $res_ring ring_dx ring_dy
    set ring_x [expr {$rx - $ring_dx}]
    set tie [list [expr {$ry - 1.0}] [expr {$ry + 1.0}]]
    rect mcon   [expr {$ring_x - 0.085}] [expr {[lindex $tie 0] + 0.1}] [expr {$ring_x + 0.085}] [expr {[lindex $tie 1] - 0.1}]
    rect metal1 [expr {$ring_x - 0.145}] [lindex $tie 0] [expr {$ring_x + 0.145}] [lindex $tie 1]
    rect via1   [expr {$ring_x - 0.13}] [expr {[lindex $tie 0] + 0.1}] [expr {$ring_x + 0.13}] [expr {[lindex $tie 1] - 0.1}]
    rect metal2 [lindex $vss_riser 0] [lindex $tie 0] [expr {$ring_x + 0.2}] [lindex $tie 1]
    rect via2   [expr {[lindex $vss_riser 0] + 0.16}] [expr {[lindex $tie 0] + 0.1}] \
        [expr {[lindex $vss_riser 1] - 0.1}] [expr {[lindex $tie 1] - 0.1}]
    rect metal3 [lindex $vss_riser 0] 0 [lindex $vss_riser 1] $top
    rect metal4 [lindex $vss_riser 0] 0 [lindex $vss_riser 1] $top
    rect via3   [expr {[lindex $vss_riser 0] + 0.06}] 0.1 [expr {[lindex $vss_riser 1] - 0.06}] [expr {$top - 0.1}]

    # --------------------------------------------------------------------------
    # Labels
    # --------------------------------------------------------------------------

    pin vdd  metal4 $bar_start [expr {$top - 1.0}] $block_width $top
    pin vddb metal4 [lindex $vddb_pin 0] 0 [lindex $vddb_pin 1] $bottom_margin
    pin vss  metal4 [lindex $vss_riser 0] 0 [lindex $vss_riser 1] $top

    # --------------------------------------------------------------------------
    # Current density
    # --------------------------------------------------------------------------

    # Each unit carries its share through the generator's mcon block on each
    # head and the via 1 block over it. One head stands for all of them.
    set x [res_head $rx 0]
    foreach {name bar} [list vdd $vdd_bar vddb $vddb_bar] {
        lassign $bar h1 h2 h3 h4
        density_cut ${name}_head_mcon mcon [expr {$x - $res_head_half}] $h2 [expr {$x + $res_head_half}] $h4 $unit_ma
        density_cut ${name}_head_via1 via1 [expr {$x - $res_head_half + 0.03}] [expr {$h2 + 0.07}] \
            [expr {$x + $res_head_half - 0.03}] [expr {$h4 - 0.07}] $unit_ma
    }

    # The bars and their via arrays are taken at the whole current, which
    # each carries at its feed end. The plate's narrowest part is the pin.
    density_metal vdd_bar       metal2 [expr {$v4 - $v2}] $bleed_ma
    density_metal vdd_bar_top   metal3 [expr {$v4 - $v2}] $bleed_ma
    density_cut   vdd_bar_via2  via2 {*}$vdd_via $bleed_ma
    density_cut   vdd_bar_via3  via3 {*}$vdd_via $bleed_ma
    density_metal vdd_bus       metal4 [expr {$top - $v2}] $bleed_ma
    density_metal vddb_bar      metal2 [expr {$b4 - $b2}] $bleed_ma
    density_metal vddb_bar_top  metal3 [expr {$b4 - $b2}] $bleed_ma
    density_cut   vddb_bar_via2 via2 {*}$vddb_via $bleed_ma
    density_cut   vddb_bar_via3 via3 {*}$vddb_via $bleed_ma
    density_metal vddb_pin      metal4 [expr {[lindex $vddb_pin 1] - [lindex $vddb_pin 0]}] $bleed_ma

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    select top cell
    lassign [box values] x1 y1 x2 y2
    set width  [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    puts [format "size hf_rail width_um %.2f height_um %.2f area_um2 %.0f" $width $height [expr {$width * $height}]]
    select clear

    file mkdir build/gds
    gds write build/gds/hf_rail.gds
}

if {[catch {draw} message]} {
    puts "layout error: $message"
}
quit -noprompt
