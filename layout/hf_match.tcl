# ------------------------------------------------------------------------------
# hf_match.tcl   Layout of the shunt-feedback matching stage
# ------------------------------------------------------------------------------

# Coordinates are in um from the lower left corner of the block. The right
# edge abuts hf_cancel, so M1 sits there and x, y and vss leave on metal2.
# rfin enters on metal4 at the top of the left edge, where the ESD pair sits.

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc grid {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# Via regions are drawn with their enclosure, as Magic's contact types want,
# and the metals around them grow by pad.
proc via {layer x0 y0 x1 y1 {pad 0.05}} {
    set metals [dict get {viali {metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer]
    if {$pad > 0} {
        foreach metal $metals {
            rect $metal [expr {$x0 - $pad}] [expr {$y0 - $pad}] [expr {$x1 + $pad}] [expr {$y1 + $pad}]
        }
    }
    rect $layer $x0 $y0 $x1 $y1
}

proc tag {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name center $layer
}

# Generates a kit device and moves its bounding box to x y.
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    move to [grid $x] [grid $y]
    select clear
}

# Generates a kit device centred on x y. The generators draw about the cell
# origin, so the origin lands on x y.
proc device_at {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [grid [expr {$x - ($x1 - $x0) / 2.0}]] [grid [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

# Centres of a row of count items at pitch, centred on centre.
proc row {centre pitch count} {
    set middle [expr {($count - 1) / 2.0}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$centre + ($i - $middle) * $pitch}]
    }
    return $centres
}

# A p-tap line 0.5 um wide between two points on one axis, with contacts,
# local interconnect and metal1 over its whole length.
proc tap_line {x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]
    set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]
    foreach {layer half} {psd 0.25 locali 0.25 metal1 0.25 psc 0.085 viali 0.085} {
        rect $layer [expr {$xa - $half}] [expr {$ya - $half}] [expr {$xb + $half}] [expr {$yb + $half}]
    }
}

# A metal1 strap with contacts over a ring side of local interconnect.
proc ring_strap {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
    rect viali [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
}

# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------

# Currents in mA at the highest-current crossing, ff, 1.98 V, 85 C, low resistors
set branch_ma     3.57          ;# M1 and Mp, one branch
set m1_finger_ma  [expr {$branch_ma / 22}]
set mp_finger_ma  [expr {$branch_ma / 48}]

proc density_metal {name layer width current} {
    puts [format "density %s metal %s width_um %.3f current_ma %.3f" $name $layer $width $current]
}

# The box is the via region grown by margin, so that it holds that region's
# cuts and no others.
proc density_cut {name layer x0 y0 x1 y1 current {margin 0.05}} {
    puts [format "density %s cut %s box %.3f %.3f %.3f %.3f current_ma %.3f" $name $layer \
        [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}] $current]
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc draw_block {} {
    global branch_ma m1_finger_ma mp_finger_ma

    load hf_match -force
    units microns
    snap internal

    # ------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------

    set right      190.9
    set rail_y0    0.0
    set rail_y1    1.8
    set pitch_m1   0.48         ;# generator pitch, w 6 l 0.18
    set pitch_mp   0.79         ;# generator pitch, w 5 l 0.5

    # Cin, 4 x 4 units of 30 x 30 um, and its metal4 bars
    set cin_x      0.9
    set cin_y      2.0
    set cin_cx     [expr {$cin_x + 65.52}]
    set cin_cy     [expr {$cin_y + 63.2}]
    set cin_top    [expr {$cin_cy + 63.2}]
    set cin_bottom [expr {$cin_cy - 63.2}]

    # p-tap ring centre lines, 0.45 um outside the units' metal3
    set ring_x0    [expr {$cin_cx - 65.52 - 0.45}]
    set ring_x1    [expr {$cin_cx + 65.52 + 0.45}]
    set ring_y0    [expr {$cin_cy - 62.6 - 0.45}]
    set ring_y1    [expr {$cin_cy + 62.6 + 0.45}]

    # ESD pair above the rfin bar, vdd line along the top edge
    set esd_y      [expr {$cin_top + 2.9}]
    set xd1_x      11.6
    set xd2_x      34.0
    set block_top  [expr {$esd_y + 4.6}]

    # M1 strip at the right edge, Rf to its left
    set m1_x       [expr {$right - 0.5 - 13.19}]
    set m1_y       2.95
    set m1_cx      [expr {$m1_x + 6.595}]
    set m1_cy      [expr {$m1_y + 4.05}]
    set rf_x       [expr {$m1_x - 11.4}]
    set rf_cx      [expr {$rf_x + 3.695}]
    set rf_cy      $m1_cy

    # Mp above M1, Cgp above Mp, Rgp to their left
    set mp_x       137.9
    set mp_y       14.0
    set mp_cx      [expr {$mp_x + 19.795}]
    set mp_cy      [expr {$mp_y + 3.595}]
    set cgp_x      137.5
    set cgp_y      23.0
    set rgp_x      133.9
    set rgp_cx     [expr {$rgp_x + 1.175}]
    set rgp_cy     38.5

    # x spine between Rf and M1, y riser to its left, gp riser left of Mp
    set spine_x0   [expr {$m1_x - 1.71}]
    set spine_x1   [expr {$spine_x0 + 0.8}]
    set riser_x1   [expr {$spine_x0 - 1.0}]
    set riser_x0   [expr {$riser_x1 - 2.0}]
    set gp_x0      136.6
    set gp_x1      137.4

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    device XCin sky130_fd_pr__cap_mim_m3_1 $cin_x $cin_y w 30 l 30 nx 4 ny 4
    device XM1  sky130_fd_pr__nfet_01v8 $m1_x $m1_y w 6 l 0.18 nf 24
    device XRf  sky130_fd_pr__res_high_po_5p73 $rf_x [expr {$rf_cy - 5.66}] l 5.5
    device XMp  sky130_fd_pr__pfet_01v8 $mp_x $mp_y w 5 l 0.5 nf 48
    device XRgp sky130_fd_pr__res_high_po_0p69 $rgp_x [expr {$rgp_cy - 22.91}] l 40

    # The generator caps MIM sides at 30 um; neither rule deck sets a maximum.
    device XCgp sky130_fd_pr__cap_mim_m3_1 $cgp_x $cgp_y w 50 l 50 wmax 50 lmax 50

    # Both diodes are 20 x 2 um (40 um2, 44 um of edge). pw2nd sits in its
    # own p-tap ring, pd2nw in its n-well ring inside a p-tap guard ring.
    device_at XD1 sky130_fd_pr__diode_pw2nd_05v5 $xd1_x $esd_y w 20 l 2
    device_at XD2 sky130_fd_pr__diode_pd2nw_05v5 $xd2_x $esd_y w 20 l 2

    # ------------------------------------------------------------------
    # Cin plates
    # ------------------------------------------------------------------

    # Each column of the array joins its own plates on metal4: the top plates
    # (rfin) through stubs at the column centre, the bottom plates (x) through
    # a strip at the column's right side. Both reach both array edges, so rfin
    # is joined above the array and x below it, each 0.4 um clear of the other.
    foreach offset {-50.58 -17.52 15.54 48.6} {
        set x [expr {$cin_cx + $offset}]
        rect metal4 $x $cin_top [expr {$x + 0.52}] [expr {$cin_top + 0.4}]
    }
    rect metal4 0.0 [expr {$cin_top + 0.4}] [expr {$cin_cx + 49.5}] [expr {$cin_top + 1.4}]
    tag rfin metal4 0.5 [expr {$cin_top + 0.9}]

    foreach offset {-34.18 -1.12 31.94 65.0} {
        set x [expr {$cin_cx + $offset}]
        rect metal4 $x [expr {$cin_bottom - 0.4}] [expr {$x + 0.52}] $cin_bottom
    }
    rect metal4 [expr {$cin_cx - 34.5}] [expr {$cin_bottom - 1.4}] $spine_x1 [expr {$cin_bottom - 0.4}]

    # ------------------------------------------------------------------
    # Cin substrate ring
    # ------------------------------------------------------------------

    # A p-tap ring round the array and p-tap lines under the 1.2 um gaps
    # between the units. The ring touches no other vss metal and reaches
    # M1's source bar by one metal2 wire, so the substrate under Cin returns
    # where M1 returns.
    tap_line $ring_x0 $ring_y0 $ring_x1 $ring_y0
    tap_line $ring_x0 $ring_y1 $ring_x1 $ring_y1
    tap_line $ring_x0 $ring_y0 $ring_x0 $ring_y1
    tap_line $ring_x1 $ring_y0 $ring_x1 $ring_y1
    foreach offset {-33.06 0.0 33.06} {
        set x [expr {$cin_cx + $offset}]
        tap_line $x $ring_y0 $x $ring_y1
    }
    foreach offset {-31.6 0.0 31.6} {
        set y [expr {$cin_cy + $offset}]
        tap_line $ring_x0 $y $ring_x1 $y
    }

    set wire_y0 [expr {$m1_cy - 2.4}]
    set wire_y1 [expr {$m1_cy - 0.8}]
    via via1 [expr {$ring_x1 - 0.2}] [expr {$wire_y0 + 0.1}] [expr {$ring_x1 + 0.2}] [expr {$wire_y1 - 0.1}]
    set diffusion [row $m1_cx $pitch_m1 25]
    rect metal2 [expr {$ring_x1 - 0.3}] $wire_y0 [expr {[lindex $diffusion 0] - 0.2}] $wire_y1

    # ------------------------------------------------------------------
    # ESD pair
    # ------------------------------------------------------------------

    # rfin from each diode's centre strip up a stacked via to a metal4 tab
    # off the rfin bar
    foreach x [list $xd1_x $xd2_x] {
        set x0 [expr {$x - 9.0}]
        set x1 [expr {$x + 9.0}]
        set y0 [expr {$esd_y - 0.6}]
        set y1 [expr {$esd_y + 0.6}]
        via via1 $x0 $y0 $x1 $y1
        via via2 $x0 $y0 $x1 $y1
        via via3 $x0 $y0 $x1 $y1
        rect metal4 [expr {$x0 - 0.05}] [expr {$cin_top + 1.4}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    }

    # rings on vss, strapped on metal1 and joined to Cin's ring below
    ring_strap [expr {$xd1_x - 10.4}] [expr {$xd1_x + 10.4}] [expr {$esd_y - 1.425}]
    ring_strap [expr {$xd2_x - 11.1}] [expr {$xd2_x + 11.1}] [expr {$esd_y - 2.115}]
    foreach {x y} [list [expr {$xd1_x - 6.0}] [expr {$esd_y - 1.425}] [expr {$xd1_x + 6.0}] [expr {$esd_y - 1.425}] \
                        [expr {$xd2_x - 6.0}] [expr {$esd_y - 2.115}] [expr {$xd2_x + 6.0}] [expr {$esd_y - 2.115}]] {
        rect metal1 [expr {$x - 0.5}] [expr {$ring_y1 - 0.25}] [expr {$x + 0.5}] $y
    }

    # XD2's n-well ring up to the vdd line
    set vdd_y0 [expr {$block_top - 2.0}]
    ring_strap [expr {$xd2_x - 10.4}] [expr {$xd2_x + 10.4}] [expr {$esd_y + 1.425}]
    foreach offset {-8.0 0.0 8.0} {
        set x [expr {$xd2_x + $offset}]
        via via1 [expr {$x - 0.5}] [expr {$esd_y + 1.295}] [expr {$x + 0.5}] [expr {$esd_y + 1.555}]
        rect metal2 [expr {$x - 0.55}] [expr {$esd_y + 1.245}] [expr {$x + 0.55}] [expr {$block_top - 0.1}]
        via via2 [expr {$x - 0.45}] [expr {$vdd_y0 + 0.2}] [expr {$x + 0.45}] [expr {$block_top - 0.2}]
    }
    rect metal3 [expr {$xd2_x - 9.5}] $vdd_y0 [expr {$cgp_x + 49.4}] $block_top

    # ------------------------------------------------------------------
    # M1 gates
    # ------------------------------------------------------------------

    # Fingers 1 and 24 are the dummies. Diffusion k lies between fingers k
    # and k + 1: odd k is the source, even k the drain, and both ends are vss.
    set finger    [linsert [row $m1_cx $pitch_m1 24] 0 {}]
    set top       [expr {$m1_cy + 3.0}]
    set bottom    [expr {$m1_cy - 3.0}]

    # At l 0.18 the generator contacts the fingers at alternate ends (even
    # fingers at the top, odd at the bottom). A poly bar across each end, with
    # a contact on every open finger end, gives each gate its own contact at
    # both ends, as M2's straps do. The bars stop 0.225 um short of the dummies.
    rect poly [expr {[lindex $finger 2] - 0.165}] [expr {$top + 0.11}] \
        [expr {[lindex $finger 23] + 0.09}] [expr {$top + 0.44}]
    rect poly [expr {[lindex $finger 2] - 0.09}] [expr {$bottom - 0.44}] \
        [expr {[lindex $finger 23] + 0.165}] [expr {$bottom - 0.11}]
    rect li [expr {[lindex $finger 2] - 0.165}] [expr {$top + 0.19}] \
        [expr {[lindex $finger 23] + 0.115}] [expr {$top + 0.36}]
    rect li [expr {[lindex $finger 2] - 0.115}] [expr {$bottom - 0.36}] \
        [expr {[lindex $finger 23] + 0.165}] [expr {$bottom - 0.19}]
    for {set i 3} {$i <= 23} {incr i 2} {
        set x [lindex $finger $i]
        if {$i == 23} {set x [expr {$x - 0.05}]}
        rect pc    [expr {$x - 0.085}] [expr {$top + 0.19}] [expr {$x + 0.085}] [expr {$top + 0.36}]
        rect viali [expr {$x - 0.085}] [expr {$top + 0.19}] [expr {$x + 0.085}] [expr {$top + 0.36}]
    }
    for {set i 2} {$i <= 22} {incr i 2} {
        set x [lindex $finger $i]
        if {$i == 2} {set x [expr {$x + 0.05}]}
        rect pc    [expr {$x - 0.085}] [expr {$bottom - 0.36}] [expr {$x + 0.085}] [expr {$bottom - 0.19}]
        rect viali [expr {$x - 0.085}] [expr {$bottom - 0.36}] [expr {$x + 0.085}] [expr {$bottom - 0.19}]
    }

    # gate bars on metal1 and metal2
    rect metal1 [expr {[lindex $finger 2] - 0.2}] [expr {$top + 0.16}] \
        [expr {[lindex $finger 23] + 0.095}] [expr {$top + 0.42}]
    rect metal1 [expr {[lindex $finger 2] - 0.095}] [expr {$bottom - 0.42}] \
        [expr {[lindex $finger 23] + 0.2}] [expr {$bottom - 0.16}]
    for {set i 2} {$i <= 22} {incr i 2} {
        set x [lindex $finger $i]
        via via1 [expr {$x - 0.13}] [expr {$top + 0.16}] [expr {$x + 0.13}] [expr {$top + 0.42}] 0
        set x [lindex $finger [expr {$i + 1}]]
        via via1 [expr {$x - 0.13}] [expr {$bottom - 0.42}] [expr {$x + 0.13}] [expr {$bottom - 0.16}] 0
    }
    rect metal2 $spine_x0 [expr {$top + 0.16}] $right [expr {$top + 0.42}]
    rect metal2 $spine_x0 [expr {$bottom - 0.42}] $right [expr {$bottom - 0.16}]
    tag x metal2 [expr {$right - 0.3}] [expr {$bottom - 0.29}]

    # dummies: gate pad, outer diffusion and ring on vss
    set outer [lindex $diffusion 0]
    rect metal1 [expr {$outer - 0.115}] [expr {$bottom - 0.9}] [expr {[lindex $finger 1] + 0.145}] [expr {$bottom - 0.16}]
    rect metal1 [expr {$outer - 0.115}] [expr {$bottom - 0.9}] [expr {$outer + 0.115}] $bottom
    set outer [lindex $diffusion 24]
    rect metal1 [expr {[lindex $finger 24] - 0.145}] [expr {$top + 0.16}] [expr {$outer + 0.115}] [expr {$top + 0.9}]
    rect metal1 [expr {$outer - 0.115}] $top [expr {$outer + 0.115}] [expr {$top + 0.9}]

    # ring straps, top and bottom
    foreach y [list [expr {$m1_cy + 3.785}] [expr {$m1_cy - 3.785}]] {
        rect metal1 [expr {$m1_cx - 6.26}] [expr {$y - 0.115}] [expr {$m1_cx + 6.26}] [expr {$y + 0.115}]
        rect viali  [expr {$m1_cx - 6.2}] [expr {$y - 0.085}] [expr {$m1_cx + 6.2}] [expr {$y + 0.085}]
    }

    # ------------------------------------------------------------------
    # M1 drains and sources
    # ------------------------------------------------------------------

    for {set k 0} {$k <= 24} {incr k} {
        set x [lindex $diffusion $k]
        if {$k % 2 == 0 && $k > 0 && $k < 24} {
            via via1 [expr {$x - 0.13}] [expr {$m1_cy + 0.7}] [expr {$x + 0.13}] [expr {$m1_cy + 2.5}] 0
        } else {
            via via1 [expr {$x - 0.13}] [expr {$m1_cy - 2.5}] [expr {$x + 0.13}] [expr {$m1_cy - 0.7}] 0
        }
    }
    rect metal2 $riser_x0 [expr {$m1_cy + 0.6}] $right [expr {$m1_cy + 2.6}]
    rect metal2 [expr {[lindex $diffusion 0] - 0.2}] [expr {$m1_cy - 2.6}] $right [expr {$m1_cy - 0.6}]
    tag y   metal2 [expr {$right - 0.3}] [expr {$m1_cy + 1.6}]
    tag vss metal2 [expr {$right - 0.3}] [expr {$m1_cy - 1.6}]

    # ------------------------------------------------------------------
    # x spine
    # ------------------------------------------------------------------

    # Metal3, so that y passes under it on metal2.
    rect metal3 $spine_x0 [expr {$cin_bottom - 1.4}] $spine_x1 [expr {$top + 0.6}]
    via via3 [expr {$spine_x0 + 0.1}] [expr {$cin_bottom - 1.3}] [expr {$spine_x1 - 0.1}] [expr {$cin_bottom - 0.5}]
    rect metal2 $spine_x0 $top $spine_x1 [expr {$top + 0.6}]
    via via2 [expr {$spine_x0 + 0.1}] [expr {$top + 0.05}] [expr {$spine_x1 - 0.1}] [expr {$top + 0.55}]

    # Rf's lower end on metal1 to the spine, beside the lower gate bar
    rect metal1 [expr {$rf_cx + 2.3}] [expr {$rf_cy - 4.65}] $spine_x1 [expr {$rf_cy - 4.05}]
    via via1 [expr {$spine_x0 + 0.1}] [expr {$rf_cy - 4.6}] [expr {$spine_x1 - 0.1}] [expr {$rf_cy - 4.1}]
    rect metal2 $spine_x0 [expr {$rf_cy - 4.7}] $spine_x1 $bottom
    via via2 [expr {$spine_x0 + 0.1}] [expr {$bottom - 0.55}] [expr {$spine_x1 - 0.1}] [expr {$bottom - 0.05}]

    # ------------------------------------------------------------------
    # y riser from M1 and Rf to Mp
    # ------------------------------------------------------------------

    set mp_drain_y0 [expr {$mp_cy - 2.2}]
    set mp_drain_y1 [expr {$mp_cy - 0.4}]
    rect metal2 $riser_x0 [expr {$m1_cy + 0.6}] $riser_x1 [expr {$mp_drain_y1 - 0.2}]
    rect metal1 [expr {$rf_cx + 2.3}] [expr {$rf_cy + 3.05}] $riser_x1 [expr {$rf_cy + 4.45}]
    via via1 [expr {$riser_x0 + 0.05}] [expr {$rf_cy + 3.15}] [expr {$riser_x1 - 0.05}] [expr {$rf_cy + 4.35}]

    # ------------------------------------------------------------------
    # Mp
    # ------------------------------------------------------------------

    set pfinger    [row $mp_cx $pitch_mp 48]
    set pdiffusion [row $mp_cx $pitch_mp 49]
    set pad_x1     [expr {[lindex $pfinger end] + 0.23}]

    # gate bars over the contacts at both finger ends, out to the gp riser
    rect metal1 $gp_x0 [expr {$mp_cy + 2.705}] $pad_x1 [expr {$mp_cy + 2.935}]
    rect metal1 $gp_x0 [expr {$mp_cy - 2.935}] $pad_x1 [expr {$mp_cy - 2.705}]
    rect metal1 $gp_x0 [expr {$mp_cy - 2.935}] $gp_x1 [expr {$mp_cy + 2.935}]
    tag gp metal1 [expr {($gp_x0 + $gp_x1) / 2.0}] $mp_cy

    # drains to y, sources to vdd
    for {set k 0} {$k <= 48} {incr k} {
        set x [lindex $pdiffusion $k]
        if {$k % 2} {
            via via1 [expr {$x - 0.13}] $mp_drain_y0 [expr {$x + 0.13}] $mp_drain_y1 0
        } else {
            via via1 [expr {$x - 0.13}] [expr {$mp_cy + 0.5}] [expr {$x + 0.13}] [expr {$mp_cy + 2.1}] 0
        }
    }
    rect metal2 [expr {[lindex $pdiffusion 1] - 0.2}] [expr {$mp_drain_y0 - 0.1}] \
        [expr {[lindex $pdiffusion 47] + 0.2}] [expr {$mp_drain_y1 + 0.1}]
    rect metal2 [expr {[lindex $pdiffusion 0] - 0.2}] [expr {$mp_cy + 0.4}] \
        [expr {[lindex $pdiffusion 48] + 0.2}] [expr {$mp_cy + 2.2}]

    # n-well ring strap on top
    set ring_y [expr {$mp_cy + 3.33}]
    rect metal1 [expr {$mp_cx - 19.26}] [expr {$ring_y - 0.13}] [expr {$mp_cx + 19.26}] [expr {$ring_y + 0.13}]
    rect viali  [expr {$mp_cx - 19.2}] [expr {$ring_y - 0.085}] [expr {$mp_cx + 19.2}] [expr {$ring_y + 0.085}]

    # vdd straps from the source bar and the ring into Cgp's lower plate
    set strap_via_y0 [expr {$cgp_y - 1.5}]
    set strap_via_y1 [expr {$cgp_y - 0.6}]
    set straps {-15.0 -5.0 5.0 15.0}
    foreach offset $straps {
        set x [expr {$mp_cx + $offset}]
        rect metal2 [expr {$x - 1.0}] [expr {$mp_cy + 0.4}] [expr {$x + 1.0}] [expr {$cgp_y - 0.5}]
        via via1 [expr {$x - 0.9}] [expr {$ring_y - 0.13}] [expr {$x + 0.9}] [expr {$ring_y + 0.13}]
        via via2 [expr {$x - 0.9}] $strap_via_y0 [expr {$x + 0.9}] $strap_via_y1
        rect metal3 [expr {$x - 1.0}] [expr {$cgp_y - 1.6}] [expr {$x + 1.0}] [expr {$cgp_y + 0.6}]
    }

    # ------------------------------------------------------------------
    # gp, vbp and vdd
    # ------------------------------------------------------------------

    # Rgp's lower end, Mp's gates and Cgp's top plate. The metal3 landing is
    # kept 1.2 um from Cgp's lower plate (capm.2b).
    set rgp_low [expr {$rgp_cy - 21.0}]
    rect metal1 [expr {$rgp_cx - 0.2}] [expr {$rgp_low - 0.5}] $gp_x1 [expr {$rgp_low + 0.5}]
    via via1 [expr {$gp_x0 + 0.1}] [expr {$mp_cy + 0.5}] [expr {$gp_x1 - 0.1}] [expr {$mp_cy + 1.0}]
    rect metal2 $gp_x0 [expr {$mp_cy + 0.4}] $gp_x1 [expr {$mp_cy + 2.4}]
    via via2 [expr {$gp_x0 + 0.1}] [expr {$mp_cy + 1.8}] [expr {$gp_x1 - 0.1}] [expr {$mp_cy + 2.3}]
    rect metal3 $gp_x0 [expr {$mp_cy + 1.7}] $gp_x1 [expr {$mp_cy + 3.2}]
    via via3 [expr {$gp_x0 + 0.1}] [expr {$mp_cy + 2.5}] [expr {$gp_x1 - 0.1}] [expr {$mp_cy + 3.1}]
    rect metal4 $gp_x0 [expr {$mp_cy + 2.4}] [expr {$cgp_x + 1.0}] [expr {$cgp_y + 0.8}]

    # Rgp's upper end to the top edge
    set rgp_high [expr {$rgp_cy + 21.0}]
    via via1 [expr {$rgp_cx - 0.225}] [expr {$rgp_high - 0.7}] [expr {$rgp_cx + 0.225}] [expr {$rgp_high + 0.7}]
    rect metal2 [expr {$rgp_cx - 0.325}] [expr {$rgp_high - 0.8}] [expr {$rgp_cx + 0.325}] $block_top
    tag vbp metal2 $rgp_cx [expr {$block_top - 0.3}]

    # Cgp's lower plate to the top edge, where the vdd line to XD2 joins it
    set stub_x0 [expr {$cgp_x + 47.4}]
    set stub_x1 [expr {$cgp_x + 49.4}]
    rect metal3 $stub_x0 [expr {$cgp_y + 50.0}] $stub_x1 $block_top
    tag vdd metal3 [expr {$cgp_x + 48.4}] [expr {$block_top - 0.3}]

    # ------------------------------------------------------------------
    # vss rail and substrate rings
    # ------------------------------------------------------------------

    rect metal1 $rgp_x $rail_y0 $right $rail_y1
    tag vss metal1 [expr {$rgp_x + 0.5}] [expr {($rail_y0 + $rail_y1) / 2.0}]

    # M1's lower ring strap, in legs under 3 um wide so that the wide-metal
    # spacing does not reach the gate bar above
    foreach offset {-4.0 0.0 4.0} {
        set x [expr {$m1_cx + $offset}]
        rect metal1 [expr {$x - 0.5}] [expr {$rail_y1 - 0.2}] [expr {$x + 0.5}] [expr {$m1_cy - 3.785}]
    }

    # Rf's lower ring side lies on the rail
    set ring_y [expr {$rf_cy - 5.66 + 0.265}]
    rect metal1 [expr {$rf_cx - 3.3}] [expr {$ring_y - 0.115}] [expr {$rf_cx + 3.3}] [expr {$ring_y + 0.115}]
    rect viali  [expr {$rf_cx - 3.24}] [expr {$ring_y - 0.085}] [expr {$rf_cx + 3.24}] [expr {$ring_y + 0.085}]

    # Rgp's lower ring side
    set ring_y [expr {$rgp_cy - 22.91 + 0.265}]
    rect metal1 [expr {$rgp_cx - 0.935}] [expr {$ring_y - 0.115}] [expr {$rgp_cx + 0.935}] [expr {$ring_y + 0.115}]
    rect viali  [expr {$rgp_cx - 0.875}] [expr {$ring_y - 0.085}] [expr {$rgp_cx + 0.875}] [expr {$ring_y + 0.085}]
    rect metal1 [expr {$rgp_x + 0.3}] [expr {$rail_y1 - 0.2}] [expr {$rgp_x + 0.9}] $ring_y

    # M1's source bar down to the rail on metal3, so that the rail's label
    # can take M1's whole current as well as the right edge. Its via2 cuts on
    # the bar sit over the drain columns, clear of the source via1 cuts.
    set tie_x0 [expr {$m1_cx + 0.5}]
    set tie_x1 [expr {$m1_cx + 5.3}]
    rect metal3 $tie_x0 [expr {$rail_y0 + 0.1}] $tie_x1 [expr {$m1_cy - 0.6}]
    set tie_columns {}
    for {set k 14} {$k <= 22} {incr k 2} {
        set x [lindex $diffusion $k]
        lappend tie_columns $x
        via via2 [expr {$x - 0.25}] [expr {$m1_cy - 2.5}] [expr {$x + 0.25}] [expr {$m1_cy - 0.7}] 0
    }
    rect metal2 $tie_x0 [expr {$rail_y0 + 0.1}] $tie_x1 [expr {$rail_y1 - 0.1}]
    via via1 [expr {$tie_x0 + 0.1}] [expr {$rail_y0 + 0.2}] [expr {$tie_x1 - 0.1}] [expr {$rail_y1 - 0.2}] 0
    via via2 [expr {$tie_x0 + 0.1}] [expr {$rail_y0 + 0.2}] [expr {$tie_x1 - 0.1}] [expr {$rail_y1 - 0.2}] 0

    # ------------------------------------------------------------------
    # Current density
    # ------------------------------------------------------------------

    # An inner diffusion carries the share of the two fingers beside it. The
    # vdd straps and the tie are each taken at the whole branch. When vss is
    # taken at the rail, M1's left dummy also joins the source bar to the rail
    # through the lower ring strap. That path has about seven times the tie's
    # resistance, so it is given an eighth of the branch.
    set m1_pair [expr {2 * $m1_finger_ma}]
    set ring_share [expr {$branch_ma / 8}]
    set mp_pair [expr {2 * $mp_finger_ma}]
    set drain   [lindex $diffusion 12]
    set source  [lindex $diffusion 11]
    set pdrain  [lindex $pdiffusion 23]
    set psource [lindex $pdiffusion 24]

    density_cut   m1_drain_mcon     mcon   [expr {$drain - 0.1}] [expr {$m1_cy - 2.85}] [expr {$drain + 0.1}] [expr {$m1_cy + 2.85}] $m1_pair
    density_metal m1_drain_strip    metal1 0.23 $m1_pair
    density_cut   m1_drain_via1     via1   [expr {$drain - 0.13}] [expr {$m1_cy + 0.7}] [expr {$drain + 0.13}] [expr {$m1_cy + 2.5}] $m1_pair
    density_metal m1_drain_bar      metal2 2.0 $branch_ma
    density_metal y_riser           metal2 [expr {$riser_x1 - $riser_x0}] $branch_ma
    density_metal mp_drain_bar      metal2 [expr {$mp_drain_y1 - $mp_drain_y0 + 0.2}] $branch_ma
    density_cut   mp_drain_via1     via1   [expr {$pdrain - 0.13}] $mp_drain_y0 [expr {$pdrain + 0.13}] $mp_drain_y1 $mp_pair
    density_cut   mp_source_via1    via1   [expr {$psource - 0.13}] [expr {$mp_cy + 0.5}] [expr {$psource + 0.13}] [expr {$mp_cy + 2.1}] $mp_pair
    density_metal mp_source_bar     metal2 1.8 $branch_ma
    density_metal vdd_strap         metal2 2.0 $branch_ma
    density_cut   vdd_strap_via2    via2   [expr {$mp_cx + [lindex $straps 0] - 0.9}] $strap_via_y0 \
        [expr {$mp_cx + [lindex $straps end] + 0.9}] $strap_via_y1 $branch_ma
    density_metal vdd_strap_landing metal3 2.0 $branch_ma
    density_metal vdd_stub          metal3 [expr {$stub_x1 - $stub_x0}] $branch_ma
    density_cut   m1_source_mcon    mcon   [expr {$source - 0.1}] [expr {$m1_cy - 2.85}] [expr {$source + 0.1}] [expr {$m1_cy + 2.85}] $m1_pair
    density_metal m1_source_strip   metal1 0.23 $m1_pair
    density_cut   m1_source_via1    via1   [expr {$source - 0.13}] [expr {$m1_cy - 2.5}] [expr {$source + 0.13}] [expr {$m1_cy - 0.7}] $m1_pair
    density_metal m1_source_bar     metal2 2.0 $branch_ma
    density_cut   vss_tie_bar_via2  via2   [expr {[lindex $tie_columns 0] - 0.25}] [expr {$m1_cy - 2.5}] \
        [expr {[lindex $tie_columns end] + 0.25}] [expr {$m1_cy - 0.7}] $branch_ma
    density_metal vss_tie           metal3 [expr {$tie_x1 - $tie_x0}] $branch_ma
    density_cut   vss_tie_rail_via2 via2   [expr {$tie_x0 + 0.1}] [expr {$rail_y0 + 0.2}] [expr {$tie_x1 - 0.1}] [expr {$rail_y1 - 0.2}] $branch_ma
    density_cut   vss_tie_rail_via1 via1   [expr {$tie_x0 + 0.1}] [expr {$rail_y0 + 0.2}] [expr {$tie_x1 - 0.1}] [expr {$rail_y1 - 0.2}] $branch_ma
    density_metal vss_rail          metal1 [expr {$rail_y1 - $rail_y0}] $branch_ma
    density_metal m1_ring_strap     metal1 0.23 $ring_share

    # ------------------------------------------------------------------
    # Report and write
    # ------------------------------------------------------------------

    puts "gate XM1 fingers 22 width_um 6 length_um 0.18 ends 2"
    puts "gate XMp fingers 48 width_um 5 length_um 0.5 ends 2"
    puts "pitch XM1 $pitch_m1"

    # Diffusion lengths as drawn. The generator ends a strip 0.295 um beyond
    # its outer gate edges, and M1's dummies add one pitch on each side.
    puts [format "diffusion XM1 sa %.3f sb %.3f sd %.3f" [expr {0.295 + $pitch_m1}] \
        [expr {0.295 + $pitch_m1}] [expr {$pitch_m1 - 0.18}]]
    puts "diffusion XMp sa 0.29 sb 0.29 sd 0.29"

    select top cell
    lassign [box values] x0 y0 x1 y1
    set width  [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    puts [format "size hf_match width_um %.2f height_um %.2f area_um2 %.0f" $width $height [expr {$width * $height}]]

    file mkdir build/gds
    gds write build/gds/hf_match.gds
}

if {[catch {draw_block} message]} {
    puts "layout error: $message"
}
quit -noprompt
