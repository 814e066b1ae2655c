# ------------------------------------------------------------------------------
# hf_decap.tcl   Layout of the damped supply decoupling
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] include drawing.tcl]
source [file join [file dirname [info script]] include arrays.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Coordinates in um from the block's lower left corner. vss runs along the
# bottom edge and vdd along the top edge, both on metal 4 over the whole
# width, with the damped node as a metal 4 plate over the capacitor between
# them. The diffusion of every row returns to vss on metal 3 risers at both
# ends of the rows.
set riser_width   3.6
set vss_bus       {0.0 2.4}
set plate_gap     0.5
set cap_bottom    2.6

# Capacitor array: four generator cells of one row each, stacked so that their
# guard rings coincide, which keeps every diffusion within 15 um of a tap
# (LU.2).
set cap_rows      4
set cap_fingers   40
set cap_w         20.0
set cap_l         4.0

# resistor array, one generator cell of 17 units, right-aligned over the
# capacitor inside the plate
set res_units     17
set res_l         1.0
set res_gap       1.0
set top_margin    0.3

# generator geometry, read from the kit's cells: finger pitch, gate head and
# guard ring beyond the diffusion, resistor head pitch and extent
set cap_pitch     4.29
set cap_head      0.275
set cap_ring      0.785
set cap_ring_side 0.57
set cap_row_pitch [expr {$cap_w + 2 * $cap_ring}]
set res_pitch     6.21
set res_head      {0.475 2.52}
set res_head_half 2.845
set res_half      [list [expr {($res_units * $res_pitch + 1.18) / 2.0}] 3.41]
set res_ring      [list [expr {[lindex $res_half 0] - 0.265}] 3.145]

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

# The decoupling carries no DC current. Its lines take the current that 100 mV
# of ripple on vdd drives through the 7.6 ohm of damping at any frequency, as
# an RMS value against the kit's average limits.
set ripple_ma [expr {0.1 / 7.6 / sqrt(2.0) * 1e3}]
set unit_ma   [expr {$ripple_ma / $res_units}]

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# Every diffusion column is on vss. Each takes a via 1 column along its whole
# length into one metal 2 sheet a row, which runs out under both vss risers.
# The guard rings join the sheets on both sides. A sheet keeps 0.28 um from
# the gate bars, because it is wider than 3 um (met2.3b). Returns the via 2
# boxes of one row.
proc cap_sheets {cx cy left_riser right_riser} {
    global cap_rows cap_fingers cap_w cap_ring_side
    set half [expr {$cap_w / 2.0 - 0.12}]
    set ring_left  [expr {[cap_column $cx 0] - $cap_ring_side}]
    set ring_right [expr {[cap_column $cx $cap_fingers] + $cap_ring_side}]
    for {set r 0} {$r < $cap_rows} {incr r} {
        set yr [cap_row $cy $r]
        set y1 [expr {$yr - $half}]
        set y2 [expr {$yr + $half}]
        for {set k 0} {$k <= $cap_fingers} {incr k} {
            set x [cap_column $cx $k]
            rect metal1 [expr {$x - 0.16}] [expr {$y1 + 0.05}] [expr {$x + 0.16}] [expr {$y2 - 0.05}]
            rect via1   [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
        }
        rect metal2 [expr {[lindex $left_riser 0] + 0.1}] $y1 [expr {[lindex $right_riser 1] - 0.1}] $y2
        set boxes {}
        foreach riser [list $left_riser $right_riser] {
            set via [list [expr {[lindex $riser 0] + 0.16}] [expr {$y1 + 0.1}] \
                [expr {[lindex $riser 1] - 0.16}] [expr {$y2 - 0.1}]]
            rect via2 {*}$via
            lappend boxes $via
        }

        # rings to the sheet
        foreach ring_x [list $ring_left $ring_right] {
            rect mcon   [expr {$ring_x - 0.085}] [expr {$y1 + 0.1}] [expr {$ring_x + 0.085}] [expr {$y2 - 0.1}]
            rect metal1 [expr {$ring_x - 0.145}] [expr {$y1 + 0.05}] [expr {$ring_x + 0.145}] [expr {$y2 - 0.05}]
            rect via1   [expr {$ring_x - 0.13}]  [expr {$y1 + 0.1}] [expr {$ring_x + 0.13}] [expr {$y2 - 0.1}]
        }
    }
    return $boxes
}

# Gate bars on metal 1 over the poly heads at both ends of every row, one bar
# over both heads and the shared ring between two rows. Each is doubled on
# metal 2 and metal 3, and via 3 along its whole length takes it up to the
# damped plate. The metal 3 keeps 0.4 um from the risers, which are wider
# than 3 um (met3.3d). Returns the metal 3 span of the bars.
proc cap_bars {cx cy left_riser right_riser} {
    global cap_rows cap_fingers cap_w cap_head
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
    set start [expr {[lindex $left_riser 1] + 0.45}]
    set end   [expr {[lindex $right_riser 0] - 0.45}]
    foreach bar $bars {
        lassign $bar y1 y2
        set middle [expr {($y1 + $y2) / 2.0}]
        rect metal1 $left $y1 $right $y2
        rect via1   [expr {$left + 0.06}] [expr {$middle - 0.13}] [expr {$right - 0.06}] [expr {$middle + 0.13}]
        rect metal2 $left $y1 $right $y2
        rect metal3 $start [expr {min($y1, $middle - 0.3)}] $end [expr {max($y2, $middle + 0.3)}]
        rect via2   [expr {$start + 0.1}] [expr {$middle - 0.14}] [expr {$end - 0.1}] [expr {$middle + 0.14}]
        rect via3   [expr {$start + 0.06}] [expr {$middle - 0.16}] [expr {$end - 0.06}] [expr {$middle + 0.16}]
    }
    return [list $start $end]
}

# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

# Heads of one end (side +1 top, -1 bottom) under a metal 2 bar with a via 1
# block on each head, doubled on metal 3, with via 2 and via 3 over the whole
# bar. Returns the bar's span.
proc res_bar {rx ry side} {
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
    set right [expr {[res_head $rx [expr {$res_units - 1}]] + $res_head_half}]
    rect metal2 $left $b1 $right $b2
    rect metal3 $left $b1 $right $b2
    rect via2 [expr {$left + 0.1}] [expr {$b1 + 0.1}] [expr {$right - 0.1}] [expr {$b2 - 0.1}]
    rect via3 [expr {$left + 0.1}] [expr {$b1 + 0.1}] [expr {$right - 0.1}] [expr {$b2 - 0.1}]
    return [list $left $b1 $right $b2]
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc draw {} {
    global riser_width vss_bus plate_gap cap_bottom top_margin
    global cap_rows cap_fingers cap_w cap_l cap_pitch cap_row_pitch cap_ring
    global res_units res_l res_gap res_ring res_half res_head_half
    global ripple_ma unit_ma

    load hf_decap -force
    units internal
    snap internal

    # --------------------------------------------------------------------------
    # Capacitor
    # --------------------------------------------------------------------------

    # The left riser covers the left ring, and the right one starts just past
    # the last gate head, so the gate bars fit between them.
    set cap_half_w [expr {$cap_fingers / 2.0 * $cap_pitch + 0.57 + 0.265}]
    set cap_half_h [expr {($cap_rows - 1) / 2.0 * $cap_row_pitch + $cap_w / 2.0 + $cap_ring + 0.265}]
    set left_riser [list 0.0 $riser_width]
    set cx [expr {$riser_width - 1.8 + $cap_half_w}]
    set head_end [expr {[cap_finger $cx [expr {$cap_fingers - 1}]] + 1.98}]
    set right_riser [list [expr {$head_end + 0.6}] [expr {$head_end + 0.6 + $riser_width}]]
    set block_width [lindex $right_riser 1]
    set cy [expr {$cap_bottom + $cap_half_h}]
    for {set r 0} {$r < $cap_rows} {incr r} {
        place xc[expr {$r + 1}] sky130_fd_pr__nfet_01v8 $cx [cap_row $cy $r] w $cap_w l $cap_l nf $cap_fingers guard 1
    }
    expect_size xc1 [expr {2.0 * $cap_half_w}] [expr {$cap_w + 2.0 * ($cap_ring + 0.265)}]
    set sheet_vias [cap_sheets $cx $cy $left_riser $right_riser]
    lassign [cap_bars $cx $cy $left_riser $right_riser] plate_left plate_right
    set cap_top [expr {$cy + $cap_half_h}]

    # --------------------------------------------------------------------------
    # Damping resistors
    # --------------------------------------------------------------------------

    lassign $res_half res_half_w res_half_h
    set rx [expr {$plate_right - 0.5 - $res_half_w}]
    set ry [expr {$cap_top + $res_gap + $res_half_h}]
    place xr sky130_fd_pr__res_high_po_5p73 $rx $ry l $res_l nx $res_units
    expect_size xr [expr {2.0 * $res_half_w}] [expr {2.0 * $res_half_h}]
    set damp_bar [res_bar $rx $ry -1]
    set vdd_bar  [res_bar $rx $ry  1]

    # damped plate from the bottom bar down over the capacitor
    lassign $damp_bar d1 d2 d3 d4
    set plate_bottom [expr {[lindex $vss_bus 1] + $plate_gap}]
    rect metal4 $plate_left $plate_bottom $plate_right $d4

    # vdd bus along the top edge over the top bar
    lassign $vdd_bar v1 v2 v3 v4
    set top [expr {$ry + $res_half_h + $top_margin}]
    rect metal4 0 $v2 $block_width $top

    # vss risers up both sides to the vss bus along the bottom edge, and the
    # resistor's guard ring to the right riser on metal 2
    lassign $res_ring ring_dx ring_dy
    set ring_x [expr {$rx + $ring_dx}]
    set tie [list [expr {$ry - 1.0}] [expr {$ry + 1.0}]]
    rect mcon   [expr {$ring_x - 0.085}] [expr {[lindex $tie 0] + 0.1}] [expr {$ring_x + 0.085}] [expr {[lindex $tie 1] - 0.1}]
    rect metal1 [expr {$ring_x - 0.145}] [lindex $tie 0] [expr {$ring_x + 0.145}] [lindex $tie 1]
    rect via1   [expr {$ring_x - 0.13}] [expr {[lindex $tie 0] + 0.1}] [expr {$ring_x + 0.13}] [expr {[lindex $tie 1] - 0.1}]
    rect metal2 [expr {$ring_x - 0.2}] [lindex $tie 0] [lindex $right_riser 1] [lindex $tie 1]
    rect via2   [expr {[lindex $right_riser 0] + 0.16}] [expr {[lindex $tie 0] + 0.1}] \
        [expr {[lindex $right_riser 1] - 0.16}] [expr {[lindex $tie 1] - 0.1}]
    rect metal4 0 [lindex $vss_bus 0] $block_width [lindex $vss_bus 1]
    set bus_vias {}
    foreach {riser height} [list $left_riser $cap_top $right_riser [lindex $tie 1]] {
        rect metal3 [lindex $riser 0] 0 [lindex $riser 1] $height
        set via [list [expr {[lindex $riser 0] + 0.1}] [expr {[lindex $vss_bus 0] + 0.1}] \
            [expr {[lindex $riser 1] - 0.1}] [expr {[lindex $vss_bus 1] - 0.1}]]
        rect via3 {*}$via
        lappend bus_vias $via
    }

    # --------------------------------------------------------------------------
    # Labels
    # --------------------------------------------------------------------------

    pin vdd  metal4 0 [expr {$top - 1.0}] $block_width $top
    pin vss  metal4 0 [lindex $vss_bus 0] $block_width [lindex $vss_bus 1]
    pin damp metal4 $plate_left $plate_bottom $plate_right [expr {$plate_bottom + 1.0}]

    # --------------------------------------------------------------------------
    # Current density
    # --------------------------------------------------------------------------

    # One head stands for every unit. The bars are covered by their via
    # arrays, so their current leaves them straight up or down.
    set x [res_head $rx 0]
    foreach {name bar} [list vdd $vdd_bar damp $damp_bar] {
        lassign $bar h1 h2 h3 h4
        density_cut ${name}_head_mcon mcon [expr {$x - $res_head_half}] $h2 [expr {$x + $res_head_half}] $h4 $unit_ma
        density_cut ${name}_head_via1 via1 [expr {$x - $res_head_half + 0.03}] [expr {$h2 + 0.07}] \
            [expr {$x + $res_head_half - 0.03}] [expr {$h4 - 0.07}] $unit_ma
        density_cut ${name}_bar_via2 via2 [expr {$h1 + 0.08}] [expr {$h2 + 0.08}] [expr {$h3 - 0.08}] [expr {$h4 - 0.08}] $ripple_ma
        density_cut ${name}_bar_via3 via3 [expr {$h1 + 0.08}] [expr {$h2 + 0.08}] [expr {$h3 - 0.08}] [expr {$h4 - 0.08}] $ripple_ma
    }
    density_metal vdd_bus metal4 [expr {$top - $v2}] $ripple_ma

    # The rows return through both risers, each taken at the whole current,
    # and so is each row's via 2 block under one riser.
    density_cut   row_sheet_via2 via2 {*}[lindex $sheet_vias 0] $ripple_ma
    density_metal vss_riser      metal3 $riser_width $ripple_ma
    density_cut   vss_riser_via3 via3 {*}[lindex $bus_vias 0] $ripple_ma
    density_metal vss_bus        metal4 [expr {[lindex $vss_bus 1] - [lindex $vss_bus 0]}] $ripple_ma

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    select top cell
    lassign [box values] x1 y1 x2 y2
    set width  [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    puts [format "size hf_decap width_um %.2f height_um %.2f area_um2 %.0f" $width $height [expr {$width * $height}]]
    select clear

    file mkdir build/gds
    gds write build/gds/hf_decap.gds
}

if {[catch {draw} message]} {
    puts "layout error: $message"
}
quit -noprompt
