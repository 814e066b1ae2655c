# ------------------------------------------------------------------------------
# hf_cancel.tcl   Layout of the noise-cancelling pair and bleed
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
set block_height  72.6

# vertical trunks of the core (m3)
set x_trunk    {0.0 2.2}
set vss_trunk  {3.3 5.0}
set z_trunk    {26.3 28.0}

# rails and the z line to the right edge
set vss_rail   {0.0 1.6}
set vdd_rail   {71.0 72.6}
set z_line     {3.6 5.4}

# device centres
set cc3_centre {17.2 51.4}
set rb3_centre {36.4 47.5}
set mb_centre  {60.0 6.0}
set rsb_y      14.0
set rsb_x      {44.0 52.0 60.0 68.0}
set cgb_centre {65.5 44.8}
set rgb_centre {93.8 47.5}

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

# ------------------------------------------------------------------------------
# Gate straps
# ------------------------------------------------------------------------------

# Below 0.26 um the generator contacts each finger at one end only, alternating
# ends. A poly strap with its own contacts on the open ends gives every finger
# a contact at both ends. side is +1 (top) or -1 (bottom), half is w/2.
proc gate_strap {cx cy side half first last nf pitch shift_ends} {
    set fx1 [expr {$cx + [finger_x $first $nf $pitch]}]
    set fx2 [expr {$cx + [finger_x $last $nf $pitch]}]

    # the generator pads the odd fingers at the bottom and the even ones at the top
    set open [expr {$side > 0 ? 1 : 0}]
    set contacts {}
    for {set k $first} {$k <= $last} {incr k} {
        if {$k % 2 != $open} continue
        set x [expr {$cx + [finger_x $k $nf $pitch]}]
        if {$shift_ends && $k == $first} {set x [expr {$x + 0.05}]}
        if {$shift_ends && $k == $last}  {set x [expr {$x - 0.05}]}
        lappend contacts $x
    }

    # a strap end beside a dummy's pad keeps to the finger's own poly
    if {$shift_ends} {
        set poly_end 0.09
        set li_end   0.115
        set m1_end   0.095
    } else {
        set poly_end 0.165
        set li_end   0.165
        set m1_end   0.145
    }

    set y_poly  [list [expr {$cy + $side * ($half + 0.11)}] [expr {$cy + $side * ($half + 0.44)}]]
    set y_cut   [list [expr {$cy + $side * ($half + 0.19)}] [expr {$cy + $side * ($half + 0.36)}]]
    set y_metal [list [expr {$cy + $side * ($half + 0.16)}] [expr {$cy + $side * ($half + 0.50)}]]
    set y_via   [list [expr {$cy + $side * ($half + 0.20)}] [expr {$cy + $side * ($half + 0.46)}]]

    rect poly  [expr {$fx1 - $poly_end}] [lindex $y_poly 0] [expr {$fx2 + $poly_end}] [lindex $y_poly 1]
    rect li    [expr {$fx1 - $li_end}] [lindex $y_cut 0] [expr {$fx2 + $li_end}] [lindex $y_cut 1]
    foreach x $contacts {
        rect pc    [expr {$x - 0.085}] [lindex $y_cut 0] [expr {$x + 0.085}] [lindex $y_cut 1]
        rect viali [expr {$x - 0.085}] [lindex $y_cut 0] [expr {$x + 0.085}] [lindex $y_cut 1]
    }
    rect m1   [expr {$fx1 - $m1_end}] [lindex $y_metal 0] [expr {$fx2 + $m1_end}] [lindex $y_metal 1]
    rect via1 [expr {$fx1 - $m1_end + 0.04}] [lindex $y_via 0] [expr {$fx2 + $m1_end - 0.04}] [lindex $y_via 1]
}

# one via1 column on a source or drain strip, inside an m2 band
proc strip_via {x y1 y2} {
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# ------------------------------------------------------------------------------
# M2 row, 37 fingers between two dummies
# ------------------------------------------------------------------------------

proc m2_row {name cx cy} {
    global x_trunk vss_trunk z_trunk
    set nf 39
    device sky130_fd_pr__nfet_01v8 $name $cx $cy w 6 l 0.18 nf $nf
    set pitch [pitch_of nfet $cx $cy $nf 0.18]
    set half 3.0
    set ring_half [expr {(($nf - 1) * $pitch + 0.77) / 2.0}]

    # gates of fingers 2 to 38 on x, contacted at both ends
    gate_strap $cx $cy  1 $half 2 38 $nf $pitch 0
    gate_strap $cx $cy -1 $half 2 38 $nf $pitch 1

    # Dummies keep drain, gate and source on one net, so LVS drops them: the
    # left one on vss through the guard ring, the right one on z by its drains.
    set x [expr {$cx + [finger_x 1 $nf $pitch]}]
    rect m1    [expr {$x - 0.145}] [expr {$cy - $half - 0.93}] [expr {$x + 0.145}] [expr {$cy - $half - 0.16}]
    rect viali [expr {$x - 0.085}] [expr {$cy - $half - 0.87}] [expr {$x + 0.085}] [expr {$cy - $half - 0.70}]
    set x [expr {$cx + [strip_x 39 $nf $pitch]}]
    rect m1    [expr {$x - 0.115}] [expr {$cy - $half - 0.39}] [expr {$x + 0.115}] [expr {$cy - $half + 0.05}]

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
    set z_bands   [list [list 1.65 2.85] [list -1.35 -0.15]]
    set vss_bands [list [list 0.15 1.35] [list -2.85 -1.65]]
    foreach band $z_bands {
        lassign $band b1 b2
        rect m2 [expr {$cx + [strip_x 2 $nf $pitch] - 0.2}] [expr {$cy + $b1}] [lindex $z_trunk 1] [expr {$cy + $b2}]
        rect via2 [expr {[lindex $z_trunk 0] + 0.1}] [expr {$cy + $b1 + 0.1}] [expr {[lindex $z_trunk 1] - 0.1}] [expr {$cy + $b2 - 0.1}]
    }
    foreach band $vss_bands {
        lassign $band b1 b2
        rect m2 [lindex $vss_trunk 0] [expr {$cy + $b1}] [expr {$cx + [strip_x 37 $nf $pitch] + 0.2}] [expr {$cy + $b2}]
        rect via2 [expr {[lindex $vss_trunk 0] + 0.1}] [expr {$cy + $b1 + 0.1}] [expr {[lindex $vss_trunk 1] - 0.1}] [expr {$cy + $b2 - 0.1}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + [strip_x $j $nf $pitch]}]
        # the right dummy has z on both sides, so LVS drops it
        set on_z [expr {$j == $nf || ($j > 0 && $j % 2 == 0)}]
        foreach band [expr {$on_z ? $z_bands : $vss_bands}] {
            lassign $band b1 b2
            strip_via $x [expr {$cy + $b1}] [expr {$cy + $b2}]
        }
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
    for {set k 2} {$k <= 38} {incr k} {
        lappend centres [list [expr {$cx + [finger_x $k $nf $pitch]}] $cy]
    }
    return [list $pitch $centres]
}

# ------------------------------------------------------------------------------
# M3 in its deep n-well pocket
# ------------------------------------------------------------------------------

proc m3_pocket {cx cy} {
    global z_trunk
    set nf 7
    device sky130_fd_pr__nfet_01v8 XM3 $cx $cy w 5 l 0.15 nf $nf
    set pitch [pitch_of nfet $cx $cy $nf 0.15]
    set half 2.5
    set ring_half [expr {(($nf - 1) * $pitch + 0.77) / 2.0}]

    # gate straps, all seven fingers on g3
    gate_strap $cx $cy  1 $half 1 $nf $nf $pitch 0
    gate_strap $cx $cy -1 $half 1 $nf $nf $pitch 0

    # g3 bands over the straps, stacked to m4 at their left ends
    set left  [expr {$cx - $ring_half + 0.05}]
    set right [expr {$cx + $ring_half - 0.05}]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side * ($half + 0.12)}]
        set y2 [expr {$cy + $side * ($half + 0.90)}]
        rect m2 $left [expr {min($y1, $y2)}] $right [expr {max($y1, $y2)}]
        set lo [expr {min($y1, $y2)}]
        set hi [expr {max($y1, $y2)}]
        rect m3   [expr {$cx - 1.75}] $lo [expr {$cx - 0.25}] $hi
        rect via2 [expr {$cx - 1.70}] [expr {$lo + 0.1}] [expr {$cx - 1.30}] [expr {$hi - 0.1}]
        rect via3 [expr {$cx - 1.00}] [expr {$lo + 0.1}] [expr {$cx - 0.60}] [expr {$hi - 0.1}]
    }
    rect m4 [expr {$cx - 1.2}] [expr {$cy - $half - 0.90}] [expr {$cx - 0.4}] [expr {$cy + $half + 0.90}]

    # sources (z) in the upper band, drains (vdd) in the lower one
    set z_band   [list [expr {$cy + 0.2}] [expr {$cy + 2.3}]]
    set vdd_band [list [expr {$cy - 2.3}] [expr {$cy - 0.2}]]
    set ring_x [expr {$ring_half + 0.425}]
    rect m2 [expr {$cx - $ring_x - 0.3}] [lindex $z_band 0] [expr {$cx + $ring_x + 0.3}] [lindex $z_band 1]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + [strip_x $j $nf $pitch]}]
        strip_via $x {*}[expr {$j % 2 == 0 ? $z_band : $vdd_band}]
    }

    # isolated p-well tapped to z by the guard ring
    foreach side {1 -1} {
        set x [expr {$cx + $side * $ring_x}]
        rect viali [expr {$x - 0.085}] [expr {[lindex $z_band 0] + 0.1}] [expr {$x + 0.085}] [expr {[lindex $z_band 1] - 0.1}]
        rect m1    [expr {$x - 0.145}] [expr {[lindex $z_band 0] + 0.05}] [expr {$x + 0.145}] [expr {[lindex $z_band 1] - 0.05}]
        rect via1  [expr {$x - 0.13}]  [expr {[lindex $z_band 0] + 0.1}] [expr {$x + 0.13}] [expr {[lindex $z_band 1] - 0.1}]
    }

    # z up to the drain bus above the pocket
    set bus [list [expr {$cy + 5.5}] [expr {$cy + 6.7}]]
    rect m3   [expr {$cx + 0.2}] [lindex $z_band 0] [expr {$cx + 1.6}] [lindex $bus 1]
    rect via2 [expr {$cx + 0.3}] [expr {[lindex $z_band 0] + 0.1}] [expr {$cx + 1.5}] [expr {[lindex $z_band 1] - 0.1}]
    rect m3   [expr {$cx + 0.2}] [lindex $bus 0] [lindex $z_trunk 1] [lindex $bus 1]

    # pocket: deep n-well, n-well ring on vdd, p-well inside. Each pair is a
    # half width and a half height about M3's centre.
    set well_in  [list 2.80 3.80]
    set deep     [list 3.83 4.83]
    set well_out [list 4.23 5.23]
    set tap      [list 3.43 4.43]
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

    # vdd band out to the right, tied to the n-well ring on its way
    lassign $vdd_band v1 v2
    set x [expr {$cx + $tx + $w / 2.0}]
    rect m2    [expr {$cx + [strip_x 1 $nf $pitch] - 0.2}] $v1 42.5 $v2
    rect viali [expr {$x - 0.085}] [expr {$v1 + 0.1}] [expr {$x + 0.085}] [expr {$v2 - 0.1}]
    rect m1    [expr {$x - 0.145}] [expr {$v1 + 0.05}] [expr {$x + 0.145}] [expr {$v2 - 0.05}]
    rect via1  [expr {$x - 0.13}]  [expr {$v1 + 0.1}] [expr {$x + 0.13}] [expr {$v2 - 0.1}]

    set centres {}
    for {set k 1} {$k <= $nf} {incr k} {
        lappend centres [list [expr {$cx + [finger_x $k $nf $pitch]}] $cy]
    }
    return [list $pitch $centres]
}

# ------------------------------------------------------------------------------
# Bleed and its degeneration
# ------------------------------------------------------------------------------

proc bleed {cx cy} {
    global z_line rsb_x rsb_y
    set nf 48
    device sky130_fd_pr__pfet_01v8 XMb $cx $cy w 5 l 0.5 nf $nf
    set pitch [pitch_of pfet $cx $cy $nf 0.5]
    set half 2.5
    set ring_half [expr {(($nf - 1) * $pitch + 1.08) / 2.0}]
    set first [expr {$cx + [finger_x 1 $nf $pitch]}]
    set last  [expr {$cx + [finger_x $nf $nf $pitch]}]

    # the generator contacts both ends at this length; bars join the pads
    set joiner [list [expr {$cx + $ring_half + 1.1}] [expr {$cx + $ring_half + 1.5}]]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side * ($half + 0.205)}]
        set y2 [expr {$cy + $side * ($half + 0.435)}]
        rect m1 [expr {$first - 0.23}] [expr {min($y1, $y2)}] [lindex $joiner 1] [expr {max($y1, $y2)}]
    }
    rect m1 [lindex $joiner 0] [expr {$cy - $half - 0.435}] [lindex $joiner 1] [expr {$cy + $half + 0.435}]

    # gb: joiner up to m4, then to the filter capacitor
    set gx [lindex $joiner 0]
    stack m1 m4 [expr {$gx - 0.2}] [expr {$cy + 1.0}] [expr {$gx + 0.8}] [expr {$cy + 2.8}]
    rect m4 [expr {$gx - 0.2}] [expr {$cy + 1.0}] [expr {$gx + 0.8}] 21.0

    # drains (z) low, sources (sb) high
    set z_band  [list [expr {$cy - 2.3}] [expr {$cy - 0.2}]]
    set sb_band [list [expr {$cy + 0.2}] [expr {$cy + 2.3}]]
    rect m2 [expr {$cx + [strip_x 1 $nf $pitch] - 0.2}] [lindex $z_band 0] [expr {$cx + [strip_x 47 $nf $pitch] + 0.2}] [lindex $z_band 1]
    rect m2 [expr {$cx + [strip_x 0 $nf $pitch] - 0.2}] [lindex $sb_band 0] [expr {$cx + [strip_x 48 $nf $pitch] + 0.2}] [lindex $sb_band 1]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + [strip_x $j $nf $pitch]}]
        strip_via $x {*}[expr {$j % 2 == 1 ? $z_band : $sb_band}]
    }
    rect via2 [expr {$cx + [strip_x 1 $nf $pitch]}] [expr {max([lindex $z_band 0], [lindex $z_line 0]) + 0.1}] \
        [expr {$cx + [strip_x 47 $nf $pitch]}] [expr {min([lindex $z_band 1], [lindex $z_line 1]) - 0.1}]

    # n-well ring to vdd on its top side, under each vdd strap
    set ring_y [expr {$cy + $half + 0.83}]
    foreach x $rsb_x {
        set x1 [expr {$x - 2.6}]
        set x2 [expr {$x - 1.0}]
        rect viali [expr {$x1 + 0.1}] [expr {$ring_y - 0.085}] [expr {$x2 - 0.1}] [expr {$ring_y + 0.085}]
        rect m1    [expr {$x1 + 0.04}] [expr {$ring_y - 0.145}] [expr {$x2 - 0.04}] [expr {$ring_y + 0.145}]
        rect via1  [expr {$x1 + 0.1}] [expr {$ring_y - 0.13}] [expr {$x2 - 0.1}] [expr {$ring_y + 0.13}]
    }

    # four degeneration resistors, sb below and vdd above
    set index 1
    foreach x $rsb_x {
        device sky130_fd_pr__res_high_po_5p73 XRsb$index $x $rsb_y l 1.71
        lassign [feature m1 [expr {$x - 3}] [expr {$rsb_y - 3.2}] [expr {$x + 3}] [expr {$rsb_y - 0.2}]] h1 h2 h3 h4
        lassign [feature m1 [expr {$x - 3}] [expr {$rsb_y + 0.2}] [expr {$x + 3}] [expr {$rsb_y + 3.2}]] t1 t2 t3 t4

        # sb: m3 strap from the source band to the lower head
        rect m3   [expr {$x + 0.5}] [lindex $sb_band 0] [expr {$x + 2.6}] $h4
        rect via2 [expr {$x + 0.6}] [expr {[lindex $sb_band 0] + 0.1}] [expr {$x + 2.5}] [expr {[lindex $sb_band 1] - 0.1}]
        rect m2   [expr {$x + 0.5}] [expr {$h2 + 0.1}] [expr {$x + 2.6}] [expr {$h4 - 0.1}]
        rect via2 [expr {$x + 0.6}] [expr {$h2 + 0.2}] [expr {$x + 2.5}] [expr {$h4 - 0.2}]
        rect via1 [expr {$x + 0.6}] [expr {$h2 + 0.2}] [expr {$x + 2.5}] [expr {$h4 - 0.2}]

        # vdd: m2 strap from the n-well ring over both heads, up to m3
        rect m2   [expr {$x - 2.6}] [expr {$ring_y - 0.2}] [expr {$x - 1.0}] 18.3
        rect via1 [expr {$x - 2.5}] [expr {$t2 + 0.2}] [expr {$x - 1.1}] [expr {$t4 - 0.2}]
        rect m3   [expr {$x - 2.6}] 17.1 [expr {$x - 1.0}] 20.0
        rect via2 [expr {$x - 2.5}] 17.2 [expr {$x - 1.1}] 18.2
        incr index
    }

    set centres {}
    for {set k 1} {$k <= $nf} {incr k} {
        lappend centres [list [expr {$cx + [finger_x $k $nf $pitch]}] $cy]
    }
    return [list $pitch $centres]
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
    global core_x pocket_y row_offset block_width block_height
    global x_trunk vss_trunk z_trunk vss_rail vdd_rail z_line
    global cc3_centre rb3_centre mb_centre cgb_centre rgb_centre rsb_x

    load hf_cancel -force
    units internal
    snap internal
    set y_top    [expr {$pocket_y + $row_offset}]
    set y_bottom [expr {$pocket_y - $row_offset}]

    # M2 in two rows about the pocket, M3 at the centre
    lassign [m2_row XM2A $core_x $y_top]    pitch2 top_centres
    lassign [m2_row XM2B $core_x $y_bottom] pitch2 bottom_centres
    lassign [m3_pocket $core_x $pocket_y]   pitch3 m3_centres

    # trunks
    set trunk_low  [expr {$y_bottom - 4.25}]
    set trunk_high [expr {$y_top + 4.25}]
    rect m3 [lindex $x_trunk 0] $trunk_low [lindex $x_trunk 1] $trunk_high
    rect m3 [lindex $vss_trunk 0] [lindex $vss_rail 0] [lindex $vss_trunk 1] [expr {$y_top + 1.35}]
    rect via2 [expr {[lindex $vss_trunk 0] + 0.1}] [expr {[lindex $vss_rail 0] + 0.1}] \
        [expr {[lindex $vss_trunk 1] - 0.1}] [expr {[lindex $vss_rail 1] - 0.1}]
    rect m3 [lindex $z_trunk 0] [lindex $z_line 0] [lindex $z_trunk 1] [expr {$y_top + 2.85}]
    rect m3 [lindex $z_trunk 0] [lindex $z_line 0] $block_width [lindex $z_line 1]

    # bleed, its resistors, and the filter capacitor
    lassign [bleed {*}$mb_centre] pitchb bleed_centres

    # rails
    rect m2 0 [lindex $vss_rail 0] $block_width [lindex $vss_rail 1]
    rect m3 0 [lindex $vdd_rail 0] 91.4 [lindex $vdd_rail 1]

    # Cc3 from g3 to y, Rb3 from vdd to g3
    mirrored sky130_fd_pr__cap_mim_m3_1 XCc3 {*}$cc3_centre w 32 l 32 wmax 50 lmax 50
    lassign [feature m3 0 34 35 69] p1 p2 p3 p4
    rect m3 0 [expr {[lindex $cc3_centre 1] - 2.0}] $p1 [expr {[lindex $cc3_centre 1] + 2.0}]
    rect m4 [expr {$core_x - 1.2}] [expr {$pocket_y}] [expr {$core_x - 0.4}] [lindex $cc3_centre 1]

    device sky130_fd_pr__res_high_po_0p69 XRb3 {*}$rb3_centre l 40
    lassign $rb3_centre rx ry
    lassign [feature m1 [expr {$rx - 1}] [expr {$ry + 10}] [expr {$rx + 1}] [expr {$ry + 23}]] t1 t2 t3 t4
    lassign [feature m1 [expr {$rx - 1}] [expr {$ry - 23}] [expr {$rx + 1}] [expr {$ry - 10}]] b1 b2 b3 b4
    stack m1 m4 [expr {$rx - 0.4}] [expr {$t2 + 0.1}] [expr {$rx + 0.4}] [expr {$t4 - 0.1}]
    rect m4 29.0 [expr {[lindex $cc3_centre 1] + 14.0}] [expr {$rx + 0.4}] [expr {$t4 - 0.1}]
    rect m1   $b1 $b2 $b3 $b4
    rect via1 [expr {$rx - 0.15}] [expr {$b2 + 0.2}] [expr {$rx + 0.15}] [expr {$b4 - 0.2}]
    rect m2   [expr {$rx - 0.5}] 15.7 [expr {$rx + 0.5}] [expr {$b4 - 0.1}]

    # Cgb from gb to vdd, Rgb from vbb to gb
    mirrored sky130_fd_pr__cap_mim_m3_1 XCgb {*}$cgb_centre w 50 l 50 wmax 50 lmax 50
    lassign [feature m3 38.5 18 92.5 70.5] c1 c2 c3 c4
    rect m3 $c1 $c4 $c3 [lindex $vdd_rail 0]

    device sky130_fd_pr__res_high_po_0p69 XRgb {*}$rgb_centre l 40
    lassign $rgb_centre rx ry
    lassign [feature m1 [expr {$rx - 1}] [expr {$ry + 10}] [expr {$rx + 1}] [expr {$ry + 23}]] t1 t2 t3 t4
    lassign [feature m1 [expr {$rx - 1}] [expr {$ry - 23}] [expr {$rx + 1}] [expr {$ry - 10}]] b1 b2 b3 b4
    stack m1 m4 [expr {$rx - 0.4}] [expr {$b2 + 0.1}] [expr {$rx + 0.4}] [expr {$b4 - 0.1}]
    rect m4 80.0 [expr {$b2 + 0.1}] [expr {$rx + 0.4}] [expr {$b4 - 0.1}]
    rect m4 80.0 20.0 81.0 [expr {$b4 - 0.1}]
    rect m1   $t1 $t2 $t3 $t4
    rect via1 [expr {$rx - 0.15}] [expr {$t2 + 0.2}] [expr {$rx + 0.15}] [expr {$t4 - 0.2}]
    rect m2   [expr {$rx - 0.5}] [expr {$t2 + 0.1}] [expr {$rx + 0.5}] $block_height

    # ports and probed nets
    label_at x   m3 0 [expr {$y_top - 1.0}] 1.0 [expr {$y_top + 1.0}]
    label_at y   m3 0 [expr {[lindex $cc3_centre 1] - 2.0}] 1.0 [expr {[lindex $cc3_centre 1] + 2.0}]
    label_at z   m3 [expr {$block_width - 1.0}] [lindex $z_line 0] $block_width [lindex $z_line 1]
    label_at vbb m2 [expr {[lindex $rgb_centre 0] - 0.5}] [expr {$block_height - 1.0}] [expr {[lindex $rgb_centre 0] + 0.5}] $block_height
    label_at vdd m3 0 [lindex $vdd_rail 0] 1.0 [lindex $vdd_rail 1]
    label_at vss m2 0 [lindex $vss_rail 0] 1.0 [lindex $vss_rail 1]
    label_at g3  m4 [expr {$core_x - 1.2}] [expr {$y_top + 4.5}] [expr {$core_x - 0.4}] [expr {$y_top + 5.5}]
    label_at gb  m4 80.0 12.0 81.0 13.0
    set sx [lindex $rsb_x 0]
    label_at sb  m3 [expr {$sx + 0.5}] 10.0 [expr {$sx + 2.6}] 11.0

    # report
    set m2_centres [concat $top_centres $bottom_centres]
    puts "gate XM2 fingers [llength $m2_centres] width_um 6 length_um 0.18 ends 2"
    puts "gate XM3 fingers [llength $m3_centres] width_um 5 length_um 0.15 ends 2"
    puts "gate XMb fingers [llength $bleed_centres] width_um 5 length_um 0.5 ends 2"
    puts "pitch XM2 $pitch2"
    puts "centroid M2 [centroid $m2_centres]"
    puts "centroid M3 [centroid $m3_centres]"

    # Diffusion lengths as drawn. The generator ends a strip 0.77 um beyond
    # the centres of its outer gates. M2's strips carry 39 fingers with the
    # dummies at positions 1 and 39.
    set edge2 [expr {(0.77 - 0.18) / 2.0}]
    for {set n 1} {$n <= 74} {incr n} {
        set k [expr {$n <= 37 ? $n + 1 : $n - 36}]
        puts [format "diffusion XM2_%d sa %.3f sb %.3f sd 0" $n \
            [expr {$edge2 + ($k - 1) * $pitch2}] [expr {$edge2 + (39 - $k) * $pitch2}]]
    }
    set edge3 [expr {(0.77 - 0.15) / 2.0}]
    for {set k 1} {$k <= 7} {incr k} {
        puts [format "diffusion XM3_%d sa %.3f sb %.3f sd 0" $k \
            [expr {$edge3 + ($k - 1) * $pitch3}] [expr {$edge3 + (7 - $k) * $pitch3}]]
    }
    puts "diffusion XMb sa 0.29 sb 0.29 sd 0.29"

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
