# ------------------------------------------------------------------------------
# hf_cancel.tcl   Layout of the cancelling pair and second common source
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# M2 rows and M3's pocket share one vertical axis, so both centroids sit at
# (core_x, pocket_y). Coordinates are in um from the block's lower left corner.
set core_x        15.6
set pocket_y      18.0
set row_offset    11.2
set block_width   96.0

# vertical trunks of the core (m3)
set x_trunk       {0.0 2.2}
set vss_trunk     {3.3 5.0}
set vss_foot      {3.3 5.7}
set z_trunk       {26.3 28.7}

# vdd rail along the bottom edge right of the core (m4), M3's vdd leg down to
# it, the z line to the right edge (m3) and XCz's vss line under the rail (m3)
set vdd_rail      {0.0 2.4}
set vdd_leg       {29.5 32.5}
set z_line        {3.6 5.4}
set vss_line      {0.3 3.0}

# The vddb riser (m4) takes the bleed's sources up the right edge to the top,
# where hf_rail abuts. The bleed's n-well leg (m4) ties its ring down to the
# vdd rail.
set vddb_riser    {92.6 95.6}
set well_leg      {79.4 81.0}

# device centres
set cc3_centre    {17.2 53.0}
set y_port        {49.4 53.4}
set rb3_centre    {31.0 29.0}
set ccb_centre    {64.93 50.7}
set mb_centre     {88.5 5.8}
set rgb_centre    {93.12 48.86}
set cz_centre     {42.38 15.45}

# M3 is drawn at a stretched pitch, so that each source and drain strip can
# carry its two fingers' current on its own metal 3.
set m3_min_effl   0.51

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

# branch currents in mA, ff, 1.98 V, 85 C, low resistors
set m2_ma           10.71
set m3_ma           7.10
set m3_finger_ma    1.01
set bleed_ma        3.61

set m2_finger_ma    [expr {$m2_ma / 64}]
set bleed_finger_ma [expr {$bleed_ma / 24}]
set row_ma          [expr {$m2_ma / 2}]
set band_ma         [expr {$row_ma / 2}]
set vdd_ma          $m3_ma

proc density_metal {name layer width current} {
    puts [format "density %s metal %s width_um %.3f current_ma %.3f" $name $layer $width $current]
}

# The box is a painted via area grown by margin, so that it holds that area's
# cuts and no others.
proc density_cut {name layer x1 y1 x2 y2 current {margin 0.02}} {
    puts [format "density %s cut %s box %.3f %.3f %.3f %.3f current_ma %.3f" $name $layer \
        [expr {min($x1, $x2) - $margin}] [expr {min($y1, $y2) - $margin}] \
        [expr {max($x1, $x2) + $margin}] [expr {max($y1, $y2) + $margin}] $current]
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Magic's internal unit is 5 nm with the kit's magicrc.
proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc label_at {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# bounding box in um of one layer's paint inside a window, children included
proc feature {layer x1 y1 x2 y2} {
    select clear
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    select area $layer
    lassign [lmap value [select bbox] {expr {$value / 200.0}}] f1 f2 f3 f4
    select clear

    # An empty selection still reports a small box at the origin.
    if {$f1 < $x1 || $f2 < $y1 || $f3 > $x2 || $f4 > $y2 || $f3 <= $f1} {
        error "no $layer in window $x1 $y1 $x2 $y2"
    }
    return [list $f1 $f2 $f3 $f4]
}

# centre of an instance's bounding box moved onto (x, y)
proc place {instance x y} {
    select clear
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 400.0}]
    set dy [expr {$y - ($y1 + $y2) / 400.0}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

proc device {generator instance x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $instance {*}$args
    place $instance $x $y
}

# A MIM capacitor is mirrored so that its bottom-plate contact column (m4)
# faces away from the wiring that reaches its top plate.
proc mirrored {generator instance x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $instance {*}$args
    select clear
    select cell $instance
    sideways
    place $instance $x $y
}

# finger pitch from the drawn gates of a placed strip
proc pitch_of {gate x y nf length} {
    lassign [feature $gate [expr {$x - 60}] [expr {$y - 8}] [expr {$x + 60}] [expr {$y + 8}]] x1 y1 x2 y2
    return [expr {round(($x2 - $x1 - $length) / ($nf - 1) * 1000.0) / 1000.0}]
}

proc finger_x {k nf pitch} {
    return [expr {($k - ($nf + 1) / 2.0) * $pitch}]
}

proc strip_x {j nf pitch} {
    return [expr {($j - $nf / 2.0) * $pitch}]
}

# via stack between two metals over one rectangle, each cut layer inset a little
proc stack {from to x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4}
    set vias   {via1 via2 via3}
    set first [lsearch $metals $from]
    set last  [lsearch $metals $to]
    for {set level $first} {$level <= $last} {incr level} {
        rect [lindex $metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $first} {$level < $last} {incr level} {
        rect [lindex $vias $level] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] \
            [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# sa and sb of every finger of a placed strip, from its drawn diffusion
proc diffusion_lengths {diffusion x y nf pitch length} {
    lassign [feature $diffusion [expr {$x - 60}] [expr {$y - 8}] [expr {$x + 60}] [expr {$y + 8}]] d1 d2 d3 d4
    set lengths {}
    for {set k 1} {$k <= $nf} {incr k} {
        set centre [expr {$x + [finger_x $k $nf $pitch]}]
        lappend lengths [list [expr {$centre - $length / 2.0 - $d1}] [expr {$d3 - $centre - $length / 2.0}]]
    }
    return $lengths
}

# ------------------------------------------------------------------------------
# Gate straps
# ------------------------------------------------------------------------------

# Below 0.26 um the generator contacts each finger at one end only, alternating
# ends. A poly strap with its own contacts on the open ends gives every finger
# a contact at both ends. side is +1 (top) or -1 (bottom), half is w/2, and
# shifted holds one flag for each strap end (left, right) that lies beside a
# dummy's pad. lift moves the contacts outwards, since a poly contact must keep
# 0.235 um from p-diffusion, while the strap's poly still reaches the finger
# ends.
proc gate_strap {cx cy side half first last nf pitch shifted {lift 0}} {
    set poly_in [expr {$cy + $side * ($half + 0.11)}]
    set half [expr {$half + $lift}]
    set fx1 [expr {$cx + [finger_x $first $nf $pitch]}]
    set fx2 [expr {$cx + [finger_x $last $nf $pitch]}]
    lassign $shifted shift_left shift_right

    # the generator pads the odd fingers at the bottom and the even ones at the top
    set open [expr {$side > 0 ? 1 : 0}]
    set contacts {}
    for {set k $first} {$k <= $last} {incr k} {
        if {$k % 2 != $open} continue
        set x [expr {$cx + [finger_x $k $nf $pitch]}]
        if {$shift_left && $k == $first} {set x [expr {$x + 0.05}]}
        if {$shift_right && $k == $last} {set x [expr {$x - 0.05}]}
        lappend contacts $x
    }

    # a strap end beside a dummy's pad keeps to the finger's own poly
    foreach end {left right} shift $shifted {
        if {$shift} {
            lassign {0.09 0.115 0.095} poly_$end li_$end m1_$end
        } else {
            lassign {0.165 0.165 0.145} poly_$end li_$end m1_$end
        }
    }

    set y_poly  [list $poly_in [expr {$cy + $side * ($half + 0.44)}]]
    set y_cut   [list [expr {$cy + $side * ($half + 0.19)}] [expr {$cy + $side * ($half + 0.36)}]]
    set y_metal [list [expr {$cy + $side * ($half + 0.16)}] [expr {$cy + $side * ($half + 0.50)}]]
    set y_via   [list [expr {$cy + $side * ($half + 0.20)}] [expr {$cy + $side * ($half + 0.46)}]]

    rect poly  [expr {$fx1 - $poly_left}] [lindex $y_poly 0] [expr {$fx2 + $poly_right}] [lindex $y_poly 1]
    rect li    [expr {$fx1 - $li_left}] [lindex $y_cut 0] [expr {$fx2 + $li_right}] [lindex $y_cut 1]
    foreach x $contacts {
        rect pc    [expr {$x - 0.085}] [lindex $y_cut 0] [expr {$x + 0.085}] [lindex $y_cut 1]
        rect viali [expr {$x - 0.085}] [lindex $y_cut 0] [expr {$x + 0.085}] [lindex $y_cut 1]
    }
    rect m1   [expr {$fx1 - $m1_left}] [lindex $y_metal 0] [expr {$fx2 + $m1_right}] [lindex $y_metal 1]
    rect via1 [expr {$fx1 - $m1_left + 0.04}] [lindex $y_via 0] [expr {$fx2 + $m1_right - 0.04}] [lindex $y_via 1]
}

# one via1 column on a source or drain strip, inside an m2 band, with the
# strip's metal 1 widened round it
proc strip_via {x y1 y2} {
    rect m1   [expr {$x - 0.16}] [expr {$y1 + 0.05}] [expr {$x + 0.16}] [expr {$y2 - 0.05}]
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# ------------------------------------------------------------------------------
# M2 row, 32 fingers between two dummies
# ------------------------------------------------------------------------------

# A row carries half of M2's current on two z bands and two vss bands, so each
# band carries a quarter. The bands fill the strip with narrow gaps, which
# keeps them under 80% of the metal 2 limit. vss_right is the right edge of the
# vss trunk beside the row.
proc m2_row {name cx cy vss_right} {
    global x_trunk vss_trunk z_trunk m2_finger_ma band_ma
    set nf 34
    device sky130_fd_pr__nfet_01v8 $name $cx $cy w 6 l 0.18 nf $nf
    set pitch [pitch_of nfet $cx $cy $nf 0.18]
    set half 3.0
    set ring_half [expr {(($nf - 1) * $pitch + 0.77) / 2.0}]

    # Gates of fingers 2 to 33 on x, contacted at both ends. The left dummy is
    # padded at the bottom and the right one at the top.
    gate_strap $cx $cy  1 $half 2 33 $nf $pitch {0 1}
    gate_strap $cx $cy -1 $half 2 33 $nf $pitch {1 0}

    # Dummies keep drain, gate and source on vss, so LVS drops them. The left
    # gate reaches the guard ring, the right one its outer source strip.
    set x [expr {$cx + [finger_x 1 $nf $pitch]}]
    rect m1    [expr {$x - 0.145}] [expr {$cy - $half - 0.93}] [expr {$x + 0.145}] [expr {$cy - $half - 0.16}]
    rect viali [expr {$x - 0.085}] [expr {$cy - $half - 0.87}] [expr {$x + 0.085}] [expr {$cy - $half - 0.70}]
    set x [expr {$cx + [strip_x $nf $nf $pitch]}]
    rect m1    [expr {$x - 0.115}] [expr {$cy + $half - 0.05}] [expr {$x + 0.115}] [expr {$cy + $half + 0.39}]

    # x bands at both gate ends, out to the x trunk
    set right_end [expr {$cx + $ring_half + 0.6}]
    rect m2 [lindex $x_trunk 0] [expr {$cy + $half + 0.10}] $right_end [expr {$cy + $half + 1.25}]
    rect m2 [lindex $x_trunk 0] [expr {$cy - $half - 1.25}] $right_end [expr {$cy - $half - 0.10}]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side * ($half + 0.20)}]
        set y2 [expr {$cy + $side * ($half + 1.15)}]
        rect via2 [expr {[lindex $x_trunk 0] + 0.1}] [expr {min($y1, $y2)}] [expr {[lindex $x_trunk 1] - 0.1}] [expr {max($y1, $y2)}]
    }

    # drains (z) and sources (vss) in alternating m2 bands
    set z_bands   [list [list 1.56 2.90] [list -1.41 -0.07]]
    set vss_bands [list [list 0.07 1.41] [list -2.90 -1.56]]
    set index 0
    foreach band $z_bands {
        lassign $band b1 b2
        rect m2 [expr {$cx + [strip_x 2 $nf $pitch] - 0.2}] [expr {$cy + $b1}] [lindex $z_trunk 1] [expr {$cy + $b2}]
        set via [list [expr {[lindex $z_trunk 0] + 0.1}] [expr {$cy + $b1 + 0.1}] [expr {[lindex $z_trunk 1] - 0.1}] [expr {$cy + $b2 - 0.1}]]
        rect via2 {*}$via
        density_cut ${name}_z_band_${index}_via2 via2 {*}$via $band_ma
        incr index
    }
    set index 0
    foreach band $vss_bands {
        lassign $band b1 b2
        rect m2 [lindex $vss_trunk 0] [expr {$cy + $b1}] [expr {$cx + [strip_x $nf $nf $pitch] + 0.2}] [expr {$cy + $b2}]
        set via [list [expr {[lindex $vss_trunk 0] + 0.1}] [expr {$cy + $b1 + 0.1}] [expr {$vss_right - 0.1}] [expr {$cy + $b2 - 0.1}]]
        rect via2 {*}$via
        density_cut ${name}_vss_band_${index}_via2 via2 {*}$via $band_ma
        incr index
    }
    foreach net {z vss} bands [list $z_bands $vss_bands] {
        lassign [lindex $bands 0] b1 b2
        density_metal ${name}_${net}_band metal2 [expr {$b2 - $b1}] $band_ma
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + [strip_x $j $nf $pitch]}]
        # both dummies have vss on either side
        set on_z [expr {$j > 0 && $j < $nf && $j % 2 == 0}]
        foreach band [expr {$on_z ? $z_bands : $vss_bands}] {
            lassign $band b1 b2
            strip_via $x [expr {$cy + $b1}] [expr {$cy + $b2}]
        }
    }

    # One inner strip stands for all of them: every strip of both rows has the
    # same contacts and cuts, and an inner one serves two fingers.
    if {$name eq "XM2A"} {
        set strip_ma [expr {2 * $m2_finger_ma}]
        set x [expr {$cx + [strip_x 18 $nf $pitch]}]
        set y1 [expr {$cy + [lindex $z_bands 1 0]}]
        set y2 [expr {$cy + [lindex $z_bands 0 1]}]
        density_cut m2_strip_mcon mcon [expr {$x - 0.1}] [expr {$cy - $half}] [expr {$x + 0.1}] [expr {$cy + $half}] $strip_ma
        density_metal m2_strip metal1 0.23 $strip_ma
        density_cut m2_strip_via1 via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 $strip_ma
    }

    # guard ring to the vss bands on its left side
    set ring_x [expr {$cx - $ring_half - 0.425}]
    foreach band $vss_bands {
        lassign $band b1 b2
        rect viali [expr {$ring_x - 0.085}] [expr {$cy + $b1 + 0.1}] [expr {$ring_x + 0.085}] [expr {$cy + $b2 - 0.1}]
        rect m1    [expr {$ring_x - 0.145}] [expr {$cy + $b1 + 0.05}] [expr {$ring_x + 0.145}] [expr {$cy + $b2 - 0.05}]
        rect via1  [expr {$ring_x - 0.13}]  [expr {$cy + $b1 + 0.1}] [expr {$ring_x + 0.13}] [expr {$cy + $b2 - 0.1}]
    }

    set centres {}
    for {set k 2} {$k < $nf} {incr k} {
        lappend centres [list [expr {$cx + [finger_x $k $nf $pitch]}] $cy]
    }
    return [list $pitch $centres]
}

# ------------------------------------------------------------------------------
# M3 in its deep n-well pocket
# ------------------------------------------------------------------------------

# Each strip is stacked from metal 1 to metal 3 along its whole length, so the
# current leaves the diffusion through the strip's own cuts and runs on metal 3
# alone, sources up to the z bus and drains down to the vdd bus. Metal 1 and
# metal 2 carry it no further than one cut pitch.
proc m3_pocket {cx cy} {
    global z_trunk vdd_leg vdd_rail m3_min_effl m3_finger_ma m3_ma
    set nf 7
    device sky130_fd_pr__nfet_01v8_lvt XM3 $cx $cy w 5 l 0.15 nf $nf min_allc 0 min_effl $m3_min_effl
    set pitch [pitch_of nfetlvt $cx $cy $nf 0.15]
    set half 2.5
    set lengths [diffusion_lengths ndiff $cx $cy $nf $pitch 0.15]

    # buses above (z) and below (vdd) the device
    set z_bus   [list [expr {$cy + 4.6}] [expr {$cy + 6.4}]]
    set vdd_bus [list [expr {$cy - 5.2}] [expr {$cy - 3.4}]]

    # Strips: even ones are sources on z, odd ones drains on vdd. One inner
    # strip stands for all in the density lines, since every strip is alike.
    set strip_ma [expr {2 * $m3_finger_ma}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + [strip_x $j $nf $pitch]}]
        rect m1   [expr {$x - 0.25}] [expr {$cy - $half}] [expr {$x + 0.25}] [expr {$cy + $half}]
        rect m2   [expr {$x - 0.25}] [expr {$cy - $half}] [expr {$x + 0.25}] [expr {$cy + $half}]
        rect via1 [expr {$x - 0.13}] [expr {$cy - $half + 0.05}] [expr {$x + 0.13}] [expr {$cy + $half - 0.05}]
        rect via2 [expr {$x - 0.14}] [expr {$cy - $half + 0.1}] [expr {$x + 0.14}] [expr {$cy + $half - 0.1}]
        if {$j % 2 == 0} {
            rect m3 [expr {$x - 0.25}] [expr {$cy - $half}] [expr {$x + 0.25}] [lindex $z_bus 0]
        } else {
            rect m3 [expr {$x - 0.25}] [lindex $vdd_bus 1] [expr {$x + 0.25}] [expr {$cy + $half}]
        }
        if {$j == 2} {
            density_cut m3_strip_mcon mcon [expr {$x - 0.1}] [expr {$cy - $half}] [expr {$x + 0.1}] [expr {$cy + $half}] $strip_ma
            density_cut m3_strip_via1 via1 [expr {$x - 0.13}] [expr {$cy - $half + 0.05}] \
                [expr {$x + 0.13}] [expr {$cy + $half - 0.05}] $strip_ma
            density_cut m3_strip_via2 via2 [expr {$x - 0.14}] [expr {$cy - $half + 0.1}] \
                [expr {$x + 0.14}] [expr {$cy + $half - 0.1}] $strip_ma
            density_metal m3_strip metal3 0.5 $strip_ma
        }
    }

    # gate bars over the generator's poly pads at both ends, out to a stack on
    # the left that joins them on m4
    set last_pad  [expr {$cx + [finger_x $nf $nf $pitch] + 0.145}]
    set g3_x [list [expr {$cx - 4.45}] [expr {$cx - 3.75}]]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side * ($half + 0.16)}]
        set y2 [expr {$cy + $side * ($half + 0.39)}]
        rect m1 [lindex $g3_x 0] [expr {min($y1, $y2)}] $last_pad [expr {max($y1, $y2)}]
        set ym [expr {$cy + $side * ($half + 0.275)}]
        stack m1 m4 [lindex $g3_x 0] [expr {$ym - 0.35}] [lindex $g3_x 1] [expr {$ym + 0.35}]
    }

    # isolated p-well tapped to z by the guard ring, under each source strip
    set ring_y [expr {$cy + 3.285}]
    for {set j 0} {$j <= $nf} {incr j 2} {
        set x [expr {$cx + [strip_x $j $nf $pitch]}]
        rect viali [expr {$x - 0.085}] [expr {$ring_y - 0.085}] [expr {$x + 0.085}] [expr {$ring_y + 0.085}]
        rect m1    [expr {$x - 0.16}] [expr {$ring_y - 0.16}] [expr {$x + 0.16}] [expr {$ring_y + 0.16}]
        rect m2    [expr {$x - 0.2}] [expr {$ring_y - 0.2}] [expr {$x + 0.2}] [expr {$ring_y + 0.2}]
        rect via1  [expr {$x - 0.13}] [expr {$ring_y - 0.13}] [expr {$x + 0.13}] [expr {$ring_y + 0.13}]
        rect via2  [expr {$x - 0.14}] [expr {$ring_y - 0.14}] [expr {$x + 0.14}] [expr {$ring_y + 0.14}]
    }

    # z bus out to the z trunk
    set left [expr {$cx + [strip_x 0 $nf $pitch] - 0.25}]
    rect m3 $left [lindex $z_bus 0] [lindex $z_trunk 1] [lindex $z_bus 1]
    density_metal m3_z_bus metal3 [expr {[lindex $z_bus 1] - [lindex $z_bus 0]}] $m3_ma

    # The vdd bus goes up to m4 and east over the z trunk, then down to the
    # rail right of the core, so no vdd metal passes over the lower row's x
    # bands.
    set left  [expr {$cx + [strip_x 1 $nf $pitch] - 0.25}]
    set right [expr {$cx + [strip_x $nf $nf $pitch] + 0.25}]
    rect m3 $left [lindex $vdd_bus 0] $right [lindex $vdd_bus 1]
    set via [list [expr {$right - 2.94}] [expr {[lindex $vdd_bus 0] + 0.06}] \
        [expr {$right - 0.06}] [expr {[lindex $vdd_bus 1] - 0.06}]]
    rect m4 [expr {$right - 3.0}] [lindex $vdd_bus 0] [lindex $vdd_leg 1] [lindex $vdd_bus 1]
    rect m4 [lindex $vdd_leg 0] [lindex $vdd_rail 0] [lindex $vdd_leg 1] [lindex $vdd_bus 1]
    rect via3 {*}$via
    density_metal m3_vdd_bus metal3 [expr {[lindex $vdd_bus 1] - [lindex $vdd_bus 0]}] $m3_ma
    density_cut m3_vdd_via3 via3 {*}$via $m3_ma
    density_metal m3_vdd_run metal4 [expr {[lindex $vdd_bus 1] - [lindex $vdd_bus 0]}] $m3_ma
    density_metal m3_vdd_leg metal4 [expr {[lindex $vdd_leg 1] - [lindex $vdd_leg 0]}] $m3_ma

    # pocket: deep n-well, n-well ring on vdd, p-well inside. Each pair is a
    # half width and a half height about M3's centre.
    set well_in  [list 3.92 3.80]
    set deep     [list 4.95 4.83]
    set well_out [list 5.35 5.23]
    set tap      [list 4.55 4.43]
    lassign $well_in  ix iy
    lassign $deep     dx dy
    lassign $well_out ox oy
    lassign $tap      tx ty
    rect dnwell [expr {$cx - $dx}] [expr {$cy - $dy}] [expr {$cx + $dx}] [expr {$cy + $dy}]
    rect nwell [expr {$cx - $ox}] [expr {$cy + $iy}] [expr {$cx + $ox}] [expr {$cy + $oy}]
    rect nwell [expr {$cx - $ox}] [expr {$cy - $oy}] [expr {$cx + $ox}] [expr {$cy - $iy}]
    rect nwell [expr {$cx - $ox}] [expr {$cy - $iy}] [expr {$cx - $ix}] [expr {$cy + $iy}]
    rect nwell [expr {$cx + $ix}] [expr {$cy - $iy}] [expr {$cx + $ox}] [expr {$cy + $iy}]
    rect pwell [expr {$cx - $ix}] [expr {$cy - $iy}] [expr {$cx + $ix}] [expr {$cy + $iy}]

    set w 0.17
    rect nsubdiff [expr {$cx - $tx - $w}] [expr {$cy + $ty}] [expr {$cx + $tx + $w}] [expr {$cy + $ty + $w}]
    rect nsubdiff [expr {$cx - $tx - $w}] [expr {$cy - $ty - $w}] [expr {$cx + $tx + $w}] [expr {$cy - $ty}]
    rect nsubdiff [expr {$cx - $tx - $w}] [expr {$cy - $ty}] [expr {$cx - $tx}] [expr {$cy + $ty}]
    rect nsubdiff [expr {$cx + $tx}] [expr {$cy - $ty}] [expr {$cx + $tx + $w}] [expr {$cy + $ty}]
    rect nsubdiffcont [expr {$cx - $tx + 0.3}] [expr {$cy + $ty}] [expr {$cx + $tx - 0.3}] [expr {$cy + $ty + $w}]
    rect nsubdiffcont [expr {$cx - $tx + 0.3}] [expr {$cy - $ty - $w}] [expr {$cx + $tx - 0.3}] [expr {$cy - $ty}]
    rect nsubdiffcont [expr {$cx - $tx - $w}] [expr {$cy - $ty + 0.3}] [expr {$cx - $tx}] [expr {$cy + $ty - 0.3}]
    rect nsubdiffcont [expr {$cx + $tx}] [expr {$cy - $ty + 0.3}] [expr {$cx + $tx + $w}] [expr {$cy + $ty - 0.3}]
    rect li [expr {$cx - $tx - $w}] [expr {$cy + $ty}] [expr {$cx + $tx + $w}] [expr {$cy + $ty + $w}]
    rect li [expr {$cx - $tx - $w}] [expr {$cy - $ty - $w}] [expr {$cx + $tx + $w}] [expr {$cy - $ty}]
    rect li [expr {$cx - $tx - $w}] [expr {$cy - $ty}] [expr {$cx - $tx}] [expr {$cy + $ty}]
    rect li [expr {$cx + $tx}] [expr {$cy - $ty}] [expr {$cx + $tx + $w}] [expr {$cy + $ty}]

    # n-well ring to the vdd bus along its lower side
    set y [expr {$cy - $ty - $w / 2.0}]
    foreach x [list [expr {$cx - 2.0}] $cx [expr {$cx + 2.0}]] {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect m1    [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect m2    [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via1  [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect via2  [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    set centres {}
    for {set k 1} {$k <= $nf} {incr k} {
        lappend centres [list [expr {$cx + [finger_x $k $nf $pitch]}] $cy]
    }
    return [list $pitch $centres $lengths $g3_x]
}

# ------------------------------------------------------------------------------
# Second common source
# ------------------------------------------------------------------------------

# Drains (z) in the lower band, over the z line, and sources (vddb) in the
# upper band, taken up to m4 at the middle of the strip and over to the vddb
# riser. The n-well ring is the body, on vdd.
proc bleed {cx cy} {
    global z_line vdd_rail vddb_riser well_leg bleed_ma bleed_finger_ma
    set nf 24
    device sky130_fd_pr__pfet_01v8 XMb $cx $cy w 5 l 0.18 nf $nf
    set pitch [pitch_of pfet $cx $cy $nf 0.18]
    set half 2.5
    set ring_half [expr {(($nf - 1) * $pitch + 0.77) / 2.0 + 0.51}]
    set lengths [diffusion_lengths pdiff $cx $cy $nf $pitch 0.18]

    # gates contacted at both ends, the two straps joined right of the ring on m1
    set lift 0.045
    gate_strap $cx $cy  1 $half 1 $nf $nf $pitch {0 0} $lift
    gate_strap $cx $cy -1 $half 1 $nf $nf $pitch {0 0} $lift
    set last  [expr {$cx + [finger_x $nf $nf $pitch] + 0.145}]
    set joiner [list [expr {$cx + $ring_half + 0.3}] [expr {$cx + $ring_half + 0.7}]]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side * ($half + $lift + 0.16)}]
        set y2 [expr {$cy + $side * ($half + $lift + 0.50)}]
        rect m1 $last [expr {min($y1, $y2)}] [lindex $joiner 1] [expr {max($y1, $y2)}]
    }
    rect m1 [lindex $joiner 0] [expr {$cy - $half - $lift - 0.50}] [lindex $joiner 1] [expr {$cy + $half + $lift + 0.50}]

    # drain band over the z line, source band above it
    set z_band   [list [expr {$cy - 2.3}] [expr {$cy - 0.2}]]
    set vddb_band [list [expr {$cy + 0.2}] [expr {$cy + 2.3}]]
    set ring_x [expr {$cx - $ring_half + 0.085}]
    rect m2 [expr {$cx + [strip_x 1 $nf $pitch] - 0.2}] [lindex $z_band 0] [expr {$cx + [strip_x 23 $nf $pitch] + 0.2}] [lindex $z_band 1]
    rect m2 [expr {$cx + [strip_x 0 $nf $pitch] - 0.2}] [lindex $vddb_band 0] [expr {$cx + [strip_x 24 $nf $pitch] + 0.2}] [lindex $vddb_band 1]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + [strip_x $j $nf $pitch]}]
        strip_via $x {*}[expr {$j % 2 == 1 ? $z_band : $vddb_band}]
    }
    set via [list [expr {$cx + [strip_x 1 $nf $pitch]}] [expr {max([lindex $z_band 0], [lindex $z_line 0]) + 0.1}] \
        [expr {$cx + [strip_x 23 $nf $pitch]}] [expr {min([lindex $z_band 1], [lindex $z_line 1]) - 0.1}]]
    rect via2 {*}$via
    density_metal bleed_drain_band metal2 [expr {[lindex $z_band 1] - [lindex $z_band 0]}] $bleed_ma
    density_cut bleed_drain_via2 via2 {*}$via $bleed_ma

    # Source band up through m3 to m4 at the middle of the strip, then over
    # the strip on an m4 jog to the vddb riser. The jog and the riser carry
    # the whole bleed.
    set strap [list [expr {$cx - 2.0}] [expr {$cx + 2.0}]]
    set jog [list [lindex $vddb_band 0] [expr {[lindex $vddb_band 1] + 3.0}]]
    rect m3 [lindex $strap 0] [lindex $vddb_band 0] [lindex $strap 1] [lindex $vddb_band 1]
    rect m4 [lindex $strap 0] [lindex $jog 0] [lindex $vddb_riser 1] [lindex $jog 1]
    set via [list [expr {[lindex $strap 0] + 0.06}] [expr {[lindex $vddb_band 0] + 0.06}] \
        [expr {[lindex $strap 1] - 0.06}] [expr {[lindex $vddb_band 1] - 0.06}]]
    rect via2 {*}$via
    rect via3 {*}$via
    density_metal bleed_source_band metal2 [expr {[lindex $vddb_band 1] - [lindex $vddb_band 0]}] $bleed_ma
    density_cut bleed_source_via2 via2 {*}$via $bleed_ma
    density_cut bleed_source_via3 via3 {*}$via $bleed_ma
    density_metal bleed_source_jog metal4 [expr {[lindex $jog 1] - [lindex $jog 0]}] $bleed_ma

    # The n-well ring leaves on its left side through an m2 tab to the well
    # leg, which drops over the z line to the vdd rail.
    set tab [list [expr {[lindex $vddb_band 0] + 0.2}] [expr {[lindex $vddb_band 1] - 0.2}]]
    rect viali [expr {$ring_x - 0.085}] [expr {[lindex $tab 0] + 0.1}] [expr {$ring_x + 0.085}] [expr {[lindex $tab 1] - 0.1}]
    rect m1    [expr {$ring_x - 0.145}] [expr {[lindex $tab 0] + 0.05}] [expr {$ring_x + 0.145}] [expr {[lindex $tab 1] - 0.05}]
    rect via1  [expr {$ring_x - 0.13}]  [expr {[lindex $tab 0] + 0.1}] [expr {$ring_x + 0.13}] [expr {[lindex $tab 1] - 0.1}]
    rect m2    [lindex $well_leg 0] [lindex $tab 0] [expr {$ring_x + 0.15}] [lindex $tab 1]
    stack m2 m4 [lindex $well_leg 0] [lindex $tab 0] [lindex $well_leg 1] [lindex $tab 1]
    rect m4    [lindex $well_leg 0] [lindex $vdd_rail 0] [lindex $well_leg 1] [lindex $tab 1]

    # one inner strip, two fingers, for every strip of either net
    set strip_ma [expr {2 * $bleed_finger_ma}]
    set x [expr {$cx + [strip_x 13 $nf $pitch]}]
    density_cut bleed_strip_mcon mcon [expr {$x - 0.1}] [expr {$cy - $half}] [expr {$x + 0.1}] [expr {$cy + $half}] $strip_ma
    density_metal bleed_strip metal1 0.23 $strip_ma
    density_cut bleed_strip_via1 via1 [expr {$x - 0.13}] [expr {[lindex $z_band 0] + 0.05}] \
        [expr {$x + 0.13}] [expr {[lindex $z_band 1] - 0.05}] $strip_ma

    set centres {}
    for {set k 1} {$k <= $nf} {incr k} {
        lappend centres [list [expr {$cx + [finger_x $k $nf $pitch]}] $cy]
    }
    return [list $pitch $centres $lengths $joiner]
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc centroid {centres} {
    set sx 0.0
    set sy 0.0
    foreach point $centres {
        set sx [expr {$sx + [lindex $point 0]}]
        set sy [expr {$sy + [lindex $point 1]}]
    }
    set n [llength $centres]
    return [list [format %.3f [expr {$sx / $n}]] [format %.3f [expr {$sy / $n}]]]
}

proc draw_block {} {
    global core_x pocket_y row_offset block_width
    global x_trunk vss_trunk vss_foot z_trunk vdd_rail vdd_leg z_line vss_line vddb_riser
    global cc3_centre y_port rb3_centre ccb_centre mb_centre rgb_centre cz_centre
    global m2_ma row_ma vdd_ma m3_ma bleed_ma

    load hf_cancel -force
    units internal
    snap internal
    set y_top    [expr {$pocket_y + $row_offset}]
    set y_bottom [expr {$pocket_y - $row_offset}]

    # M2 in two rows about the pocket, M3 at the centre
    lassign [m2_row XM2A $core_x $y_top    [lindex $vss_trunk 1]] pitch2 top_centres
    lassign [m2_row XM2B $core_x $y_bottom [lindex $vss_foot 1]]  pitch2 bottom_centres
    lassign [m3_pocket $core_x $pocket_y]   pitch3 m3_centres m3_lengths g3_x

    # trunks
    set trunk_low  [expr {$y_bottom - 4.25}]
    set trunk_high [expr {$y_top + 4.25}]
    rect m3 [lindex $x_trunk 0] $trunk_low [lindex $x_trunk 1] $trunk_high

    # The vss trunk carries both rows below the lower row and the upper row
    # alone above it, so its foot is wider. vss leaves at the foot, on the
    # bottom edge.
    set foot_top [expr {$y_bottom + 1.41}]
    rect m3 [lindex $vss_foot 0] 0 [lindex $vss_foot 1] $foot_top
    rect m3 [lindex $vss_trunk 0] $foot_top [lindex $vss_trunk 1] [expr {$y_top + 1.41}]
    density_metal vss_trunk_foot metal3 [expr {[lindex $vss_foot 1] - [lindex $vss_foot 0]}] $m2_ma
    density_metal vss_trunk metal3 [expr {[lindex $vss_trunk 1] - [lindex $vss_trunk 0]}] $row_ma

    # The z trunk joins M3's bus and the bleed's z line to both rows, so it is
    # sized for their sum.
    rect m3 [lindex $z_trunk 0] [lindex $z_line 0] [lindex $z_trunk 1] [expr {$y_top + 2.90}]
    rect m3 [lindex $z_trunk 0] [lindex $z_line 0] $block_width [lindex $z_line 1]
    density_metal z_trunk metal3 [expr {[lindex $z_trunk 1] - [lindex $z_trunk 0]}] [expr {$m3_ma + $bleed_ma}]
    density_metal z_line metal3 [expr {[lindex $z_line 1] - [lindex $z_line 0]}] $bleed_ma

    # The vdd rail carries M3 and holds the bleed's n-well. It runs to the
    # right edge, so it may be fed from either end.
    rect m4 [lindex $vdd_leg 0] [lindex $vdd_rail 0] $block_width [lindex $vdd_rail 1]
    density_metal vdd_rail metal4 [expr {[lindex $vdd_rail 1] - [lindex $vdd_rail 0]}] $vdd_ma

    # second common source below XCcb
    lassign [bleed {*}$mb_centre] pitchb bleed_centres bleed_lengths joiner

    # XCz above the z line, between Rb3 and the bleed. The kit's rule capm.2b_a
    # keeps its bottom plate 1.2 um from any other m3, so the z line and Rb3's
    # lower head fix its corner.
    device sky130_fd_pr__cap_mim_m3_1 XCz {*}$cz_centre w 17.3 l 17.3
    lassign $cz_centre zx zy
    lassign [feature m3 [expr {$zx - 10.5}] [expr {$zy - 9.3}] [expr {$zx + 10.5}] [expr {$zy + 9.3}]] c1 c2 c3 c4
    lassign [feature m4 [expr {$c1 + 0.1}] [expr {$c2 + 0.1}] [expr {$c3 - 1.2}] [expr {$c4 - 0.1}]] e1 e2 e3 e4

    # top plate down to the z line on a short m4 tab
    set z_tab [list $e1 [expr {$e1 + 5.0}]]
    stack m3 m4 [lindex $z_tab 0] [lindex $z_line 0] [lindex $z_tab 1] [lindex $z_line 1]
    rect m4 [lindex $z_tab 0] [lindex $z_line 0] [lindex $z_tab 1] [expr {$e2 + 1.0}]

    # bottom plate to the vss foot, under the z line on m2 and along the
    # bottom edge on m3
    set vss_tab [list [expr {$c3 - 0.1}] [expr {$c3 + 3.3}]]
    stack m2 m3 [lindex $vss_tab 0] $c2 [lindex $vss_tab 1] [expr {$c2 + 5.0}]
    stack m2 m3 [lindex $vss_tab 0] [lindex $vss_line 0] [lindex $vss_tab 1] [lindex $vss_line 1]
    rect m2 [lindex $vss_tab 0] [lindex $vss_line 0] [lindex $vss_tab 1] [expr {$c2 + 5.0}]
    rect m3 [lindex $vss_foot 0] [lindex $vss_line 0] [lindex $vss_tab 1] [lindex $vss_line 1]

    # XCcb from x to gb, its top plate reached on a narrow m4 run from the
    # upper x band of the upper row
    device sky130_fd_pr__cap_mim_m3_1 XCcb {*}$ccb_centre w 50 l 50 wmax 50 lmax 50
    set ccb_y [lindex $ccb_centre 1]
    lassign [feature m3 36 [expr {$ccb_y - 25.6}] 92 [expr {$ccb_y + 25.6}]] b1 b2 b3 b4
    lassign [feature m4 [expr {$b1 - 0.1}] [expr {$b2 + 0.1}] [expr {$b1 + 45}] [expr {$b4 - 0.1}]] t1 t2 t3 t4

    # vddb riser from the bleed's jog to the top edge, which is XCcb's top,
    # clear of XCcb's bottom-plate strip
    set top_edge $b4
    set riser_foot [expr {[lindex $mb_centre 1] + 0.2}]
    rect m4 [lindex $vddb_riser 0] $riser_foot [lindex $vddb_riser 1] $top_edge
    density_metal vddb_riser metal4 [expr {[lindex $vddb_riser 1] - [lindex $vddb_riser 0]}] $bleed_ma

    set x_band [list [expr {$y_top + 3.10}] [expr {$y_top + 4.25}]]
    set x_stack [list [expr {[lindex $z_trunk 0] - 2.1}] [expr {[lindex $z_trunk 0] - 0.6}]]
    set x_mid [expr {([lindex $x_band 0] + [lindex $x_band 1]) / 2.0}]
    stack m2 m4 [lindex $x_stack 0] [lindex $x_band 0] [lindex $x_stack 1] [lindex $x_band 1]
    rect m4 [lindex $x_stack 0] [expr {$x_mid - 0.25}] [expr {$t1 + 0.2}] [expr {$x_mid + 0.25}]

    # gb: the bleed's gate joiner and XRgb's lower head to a tab on the
    # bottom plate's right edge
    device sky130_fd_pr__res_high_po_0p69 XRgb {*}$rgb_centre l 40
    lassign $rgb_centre rx ry
    lassign [feature m1 [expr {$rx - 1}] [expr {$ry - 23}] [expr {$rx + 1}] [expr {$ry - 10}]] h1 h2 h3 h4
    lassign [feature m1 [expr {$rx - 1}] [expr {$ry + 10}] [expr {$rx + 1}] [expr {$ry + 23}]] v1 v2 v3 v4
    set gb_y [list [expr {$h2 + 0.1}] [expr {$h4 - 0.1}]]
    rect m2   $b3 [lindex $gb_y 0] [lindex $joiner 1] [lindex $gb_y 1]
    rect via1 [expr {$rx - 0.15}] [expr {[lindex $gb_y 0] + 0.1}] [expr {$rx + 0.15}] [expr {[lindex $gb_y 1] - 0.1}]
    rect m1   [lindex $joiner 0] [expr {[lindex $mb_centre 1] + 2.5}] [lindex $joiner 1] [lindex $gb_y 1]
    rect via1 [lindex $joiner 0] [expr {[lindex $gb_y 0] + 0.1}] [lindex $joiner 1] [expr {[lindex $gb_y 1] - 0.1}]
    rect m3   [expr {$b3 - 0.4}] [lindex $gb_y 0] [expr {$b3 + 0.6}] [lindex $gb_y 1]
    rect via2 [expr {$b3 + 0.06}] [expr {[lindex $gb_y 0] + 0.06}] [expr {$b3 + 0.54}] [expr {[lindex $gb_y 1] - 0.06}]

    # vbb from XRgb's upper head to the right edge
    set vbb_y [list [expr {$v2 + 0.1}] [expr {$v4 - 0.1}]]
    rect via1 [expr {$rx - 0.15}] [expr {[lindex $vbb_y 0] + 0.1}] [expr {$rx + 0.15}] [expr {[lindex $vbb_y 1] - 0.1}]
    rect m2   [expr {$rx - 0.4}] [lindex $vbb_y 0] $block_width [lindex $vbb_y 1]

    # Cc3 from g3 to y, Rb3 from vdd to g3
    mirrored sky130_fd_pr__cap_mim_m3_1 XCc3 {*}$cc3_centre w 32 l 32 wmax 50 lmax 50
    lassign [feature m3 0 34 35 71] p1 p2 p3 p4
    lassign [feature m4 [expr {$p1 + 1.0}] [expr {$p2 + 0.1}] [expr {$p3 + 0.1}] [expr {$p4 - 0.1}]] q1 q2 q3 q4
    rect m3 0 [lindex $y_port 0] $p1 [lindex $y_port 1]
    rect m4 [lindex $g3_x 0] [expr {$pocket_y - 3.2}] [lindex $g3_x 1] [expr {$q2 + 0.5}]

    # Rb3 lies under Cc3's edge, well away from XCcb's top plate, with its
    # upper head brought out beside Cc3 on m2 and its lower head on the vdd leg.
    device sky130_fd_pr__res_high_po_0p69 XRb3 {*}$rb3_centre l 40
    lassign $rb3_centre rx ry
    lassign [feature m1 [expr {$rx - 1}] [expr {$ry + 10}] [expr {$rx + 1}] [expr {$ry + 23}]] u1 u2 u3 u4
    lassign [feature m1 [expr {$rx - 1}] [expr {$ry - 23}] [expr {$rx + 1}] [expr {$ry - 10}]] h1 h2 h3 h4
    set g3_y [list [expr {$u2 + 0.1}] [expr {$u4 - 0.1}]]
    set tab [list [expr {$p3 + 1.3}] [expr {$p3 + 2.1}]]
    rect via1 [expr {$rx - 0.15}] [expr {[lindex $g3_y 0] + 0.1}] [expr {$rx + 0.15}] [expr {[lindex $g3_y 1] - 0.1}]
    rect m2 [expr {$rx - 0.4}] [lindex $g3_y 0] [lindex $tab 1] [lindex $g3_y 1]
    stack m2 m4 [lindex $tab 0] [lindex $g3_y 0] [lindex $tab 1] [lindex $g3_y 1]
    rect m4 [expr {$q3 - 0.5}] [lindex $g3_y 0] [lindex $tab 1] [lindex $g3_y 1]
    stack m1 m4 [expr {$rx - 0.4}] [expr {$h2 + 0.1}] [expr {$rx + 0.4}] [expr {$h4 - 0.1}]

    # ports and probed nets
    label_at x   m3 0 [expr {$y_top - 1.0}] 1.0 [expr {$y_top + 1.0}]
    label_at y   m3 0 [lindex $y_port 0] 1.0 [lindex $y_port 1]
    label_at z   m3 [expr {$block_width - 1.0}] [lindex $z_line 0] $block_width [lindex $z_line 1]
    label_at vbb m2 [expr {$block_width - 1.0}] [lindex $vbb_y 0] $block_width [lindex $vbb_y 1]
    label_at vddb m4 [lindex $vddb_riser 0] [expr {$top_edge - 1.0}] [lindex $vddb_riser 1] $top_edge
    label_at vdd m4 [lindex $vdd_leg 0] [lindex $vdd_rail 0] [lindex $vdd_leg 1] [lindex $vdd_rail 1]
    label_at vss m3 [lindex $vss_foot 0] 0 [lindex $vss_foot 1] 1.0
    label_at g3  m4 [lindex $g3_x 0] [expr {$y_top + 4.5}] [lindex $g3_x 1] [expr {$y_top + 5.5}]
    label_at gb  m3 [expr {$b3 - 0.4}] [lindex $gb_y 0] [expr {$b3 + 0.6}] [lindex $gb_y 1]

    # report
    set m2_centres [concat $top_centres $bottom_centres]
    puts "gate XM2 fingers [llength $m2_centres] width_um 6 length_um 0.18 ends 2"
    puts "gate XM3 fingers [llength $m3_centres] width_um 5 length_um 0.15 ends 2"
    puts "gate XMb fingers [llength $bleed_centres] width_um 5 length_um 0.18 ends 2"
    puts "pitch XM2 $pitch2"
    puts "centroid M2 [centroid $m2_centres]"
    puts "centroid M3 [centroid $m3_centres]"

    # Diffusion lengths as drawn. M2's follow from its pitch, since the
    # generator ends a strip 0.77 um beyond the centres of its outer gates, and
    # its strips carry 34 fingers with the dummies at positions 1 and 34. M3's
    # and the bleed's are read from their drawn diffusion.
    set edge2 [expr {(0.77 - 0.18) / 2.0}]
    for {set n 1} {$n <= 64} {incr n} {
        set k [expr {$n <= 32 ? $n + 1 : $n - 31}]
        puts [format "diffusion XM2_%d sa %.3f sb %.3f sd 0" $n \
            [expr {$edge2 + ($k - 1) * $pitch2}] [expr {$edge2 + (34 - $k) * $pitch2}]]
    }
    set k 1
    foreach pair $m3_lengths {
        puts [format "diffusion XM3_%d sa %.3f sb %.3f sd 0" $k {*}$pair]
        incr k
    }
    puts [format "diffusion XMb sa %.3f sb %.3f sd %.3f" [lindex $bleed_lengths 0 0] \
        [lindex $bleed_lengths end 1] [expr {$pitchb - 0.18}]]

    select top cell
    lassign [box values] x1 y1 x2 y2
    set width  [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    puts [format "size hf_cancel width_um %.2f height_um %.2f area_um2 %.0f" $width $height [expr {$width * $height}]]

    gds write build/gds/hf_cancel.gds
}

if {[catch draw_block message]} {
    puts "layout error: $message"
    puts $::errorInfo
}
quit -noprompt
