# ------------------------------------------------------------------------------
# hf_match.tcl   Layout of the shunt-feedback matching stage
# ------------------------------------------------------------------------------

# Coordinates are in um from the lower left corner of the block. The right
# edge abuts hf_cancel, so M1 sits there and x, y and vss leave on metal2.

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

# Centres of a row of count items at pitch, centred on centre.
proc row {centre pitch count} {
    set middle [expr {($count - 1) / 2.0}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$centre + ($i - $middle) * $pitch}]
    }
    return $centres
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc draw_block {} {
    load hf_match -force
    units microns
    snap internal

    # ------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------

    set right      190.0
    set rail_y0    0.0
    set rail_y1    1.0
    set pitch_m1   0.48         ;# generator pitch, w 6 l 0.18
    set pitch_mp   0.79         ;# generator pitch, w 5 l 0.5

    # Cin, 4 x 4 units of 30 x 30 um, and its metal4 bars
    set cin_x      0.0
    set cin_y      2.0
    set cin_cx     [expr {$cin_x + 65.52}]
    set cin_cy     [expr {$cin_y + 63.2}]
    set cin_top    [expr {$cin_cy + 63.2}]
    set cin_bottom [expr {$cin_cy - 63.2}]
    set block_top  [expr {$cin_top + 1.8}]

    # M1 strip at the right edge, Rf to its left
    set m1_x       [expr {$right - 0.5 - 13.19}]
    set m1_y       2.95
    set m1_cx      [expr {$m1_x + 6.595}]
    set m1_cy      [expr {$m1_y + 4.05}]
    set rf_x       164.91
    set rf_cx      [expr {$rf_x + 3.695}]
    set rf_cy      $m1_cy

    # Mp above M1, Cgp above Mp, Rgp to their left
    set mp_x       137.0
    set mp_y       14.0
    set mp_cx      [expr {$mp_x + 19.795}]
    set mp_cy      [expr {$mp_y + 3.595}]
    set cgp_x      136.6
    set cgp_y      23.0
    set rgp_x      133.0
    set rgp_cx     [expr {$rgp_x + 1.175}]
    set rgp_cy     38.5

    # x spine between Rf and M1, y riser to its left, gp riser left of Mp
    set spine_x0   [expr {$m1_x - 1.71}]
    set spine_x1   [expr {$spine_x0 + 0.8}]
    set riser_x0   [expr {$spine_x0 - 1.8}]
    set riser_x1   [expr {$riser_x0 + 0.8}]
    set gp_x0      135.7
    set gp_x1      136.5

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    device XCin sky130_fd_pr__cap_mim_m3_1 $cin_x $cin_y w 30 l 30 nx 4 ny 4
    device XM1  sky130_fd_pr__nfet_01v8 $m1_x $m1_y w 6 l 0.18 nf 24
    device XRf  sky130_fd_pr__res_high_po_5p73 $rf_x [expr {$rf_cy - 5.41}] l 5.0
    device XMp  sky130_fd_pr__pfet_01v8 $mp_x $mp_y w 5 l 0.5 nf 48
    device XRgp sky130_fd_pr__res_high_po_0p69 $rgp_x [expr {$rgp_cy - 22.91}] l 40

    # The generator caps MIM sides at 30 um; neither rule deck sets a maximum.
    device XCgp sky130_fd_pr__cap_mim_m3_1 $cgp_x $cgp_y w 50 l 50 wmax 50 lmax 50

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
    rect metal4 $cin_x [expr {$cin_top + 0.4}] [expr {$cin_cx + 49.5}] [expr {$cin_top + 1.4}]
    tag rfin metal4 [expr {$cin_x + 0.5}] [expr {$cin_top + 0.9}]

    foreach offset {-34.18 -1.12 31.94 65.0} {
        set x [expr {$cin_cx + $offset}]
        rect metal4 $x [expr {$cin_bottom - 0.4}] [expr {$x + 0.52}] $cin_bottom
    }
    rect metal4 [expr {$cin_cx - 34.5}] [expr {$cin_bottom - 1.4}] $spine_x1 [expr {$cin_bottom - 0.4}]

    # ------------------------------------------------------------------
    # M1 gates
    # ------------------------------------------------------------------

    # Fingers 1 and 24 are the dummies. Diffusion k lies between fingers k
    # and k + 1: odd k is the source, even k the drain, and both ends are vss.
    set finger    [linsert [row $m1_cx $pitch_m1 24] 0 {}]
    set diffusion [row $m1_cx $pitch_m1 25]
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
    rect metal1 [expr {$rf_cx + 2.3}] [expr {$rf_cy - 4.4}] $spine_x1 [expr {$rf_cy - 3.8}]
    via via1 [expr {$spine_x0 + 0.1}] [expr {$rf_cy - 4.35}] [expr {$spine_x1 - 0.1}] [expr {$rf_cy - 3.85}]
    rect metal2 $spine_x0 [expr {$rf_cy - 4.45}] $spine_x1 $bottom
    via via2 [expr {$spine_x0 + 0.1}] [expr {$bottom - 0.55}] [expr {$spine_x1 - 0.1}] [expr {$bottom - 0.05}]

    # ------------------------------------------------------------------
    # y riser from M1 and Rf to Mp
    # ------------------------------------------------------------------

    set mp_drain_y0 [expr {$mp_cy - 2.2}]
    set mp_drain_y1 [expr {$mp_cy - 0.4}]
    rect metal2 $riser_x0 [expr {$m1_cy + 0.6}] $riser_x1 [expr {$mp_drain_y1 - 0.2}]
    rect metal1 [expr {$rf_cx + 2.3}] [expr {$rf_cy + 2.8}] $riser_x1 [expr {$rf_cy + 4.2}]
    via via1 [expr {$riser_x0 + 0.05}] [expr {$rf_cy + 2.9}] [expr {$riser_x1 - 0.05}] [expr {$rf_cy + 4.1}]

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
    foreach offset {-15.0 -5.0 5.0 15.0} {
        set x [expr {$mp_cx + $offset}]
        rect metal2 [expr {$x - 0.4}] [expr {$mp_cy + 0.4}] [expr {$x + 0.4}] [expr {$cgp_y - 0.7}]
        via via1 [expr {$x - 0.3}] [expr {$ring_y - 0.13}] [expr {$x + 0.3}] [expr {$ring_y + 0.13}]
        via via2 [expr {$x - 0.3}] [expr {$cgp_y - 1.3}] [expr {$x + 0.3}] [expr {$cgp_y - 0.75}]
        rect metal3 [expr {$x - 0.4}] [expr {$cgp_y - 1.4}] [expr {$x + 0.4}] [expr {$cgp_y + 0.6}]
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

    # Cgp's lower plate to the top edge
    rect metal3 [expr {$cgp_x + 47.4}] [expr {$cgp_y + 50.0}] [expr {$cgp_x + 49.4}] $block_top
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

    # Rf's lower ring side
    set ring_y [expr {$rf_cy - 5.41 + 0.265}]
    rect metal1 [expr {$rf_cx - 3.3}] [expr {$ring_y - 0.115}] [expr {$rf_cx + 3.3}] [expr {$ring_y + 0.115}]
    rect viali  [expr {$rf_cx - 3.24}] [expr {$ring_y - 0.085}] [expr {$rf_cx + 3.24}] [expr {$ring_y + 0.085}]
    rect metal1 [expr {$rf_cx - 2.0}] [expr {$rail_y1 - 0.2}] [expr {$rf_cx + 2.0}] $ring_y

    # Rgp's lower ring side
    set ring_y [expr {$rgp_cy - 22.91 + 0.265}]
    rect metal1 [expr {$rgp_cx - 0.935}] [expr {$ring_y - 0.115}] [expr {$rgp_cx + 0.935}] [expr {$ring_y + 0.115}]
    rect viali  [expr {$rgp_cx - 0.875}] [expr {$ring_y - 0.085}] [expr {$rgp_cx + 0.875}] [expr {$ring_y + 0.085}]
    rect metal1 [expr {$rgp_x + 0.3}] [expr {$rail_y1 - 0.2}] [expr {$rgp_x + 0.9}] $ring_y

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
