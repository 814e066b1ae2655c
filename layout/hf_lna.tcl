# ------------------------------------------------------------------------------
# hf_lna.tcl   Layout of the amplifier macro from its drawn blocks
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] include drawing.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Positions come from the blocks' bounding boxes and port labels as read
# from build/gds. The numbers here are gaps and widths, in um.
set blocks {hf_match hf_cancel hf_rail hf_outbuf hf_bias hf_decap}

# No two blocks abut. Abutted, M2's gate bands in hf_cancel would touch M1's
# drain bar in hf_match (x to y on metal2), hf_cancel's vdd rail and z line
# would touch Cc4's plates in hf_outbuf (vdd to z on metal4, z to g4 on
# metal3), and rfout would run 0.06 um under the plate of hf_bias's sense
# capacitor. Each seam holds the wires that cross it, and the one under
# hf_rail holds vbp's lane along hf_match's top edge.
set seam_input   3.0
set seam_output  6.0
set seam_bias    2.0
set seam_rail    1.0

# supply straps on metal5, which no block uses
set strap_width  4.0
set ground_width 8.0
set edge_gap     1.0

# the bias columns in the output seam, from hf_bias's edge outward
set column_pitch 1.0
set column_width 0.5

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

# Branch currents in mA at ff, 1.98 V, 85 C, low resistors, as in the block
# scripts. The bleed's share of M2's current comes from vdd through hf_rail.
set match_ma  3.57
set cancel_ma 10.71
set m3_ma     7.10
set bleed_ma  3.61
set follow_ma 5.24
set sink_ma   4.66
set bias_ma   0.80
set load_ma   0.58

# The decoupling carries no DC current. As in hf_decap's own lines, its vias
# take the RMS current of 100 mV of ripple through its 6.5 ohm of damping.
set ripple_ma [expr {0.1 / 6.5 / sqrt(2.0) * 1e3}]

set vdd_ma    [expr {$match_ma + $cancel_ma + $follow_ma + $bias_ma}]
set vss_ma    [expr {$sink_ma + $bias_ma}]
set input_ma  [expr {$match_ma + $cancel_ma}]

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

proc read_block {name} {
    set path [file join build gds $name.gds]
    if {![file exists $path]} {
        error "no $path, the block must be drawn first"
    }
    gds read $path
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        error "$path holds no cell $name"
    }
}

# Bounding box, port labels and deep n-well of a block, in its own um. Each
# label keeps its box and its centre. A label drawn as a point takes the
# rectangle of its layer's paint there as its box.
proc block_info {name} {
    load $name
    select top cell
    set bounds [box values]
    select clear
    box values {*}$bounds
    select area labels
    set texts  [setlabel text]
    set layers [setlabel layer]
    set boxes  [setlabel box]
    select clear

    # Magic 8.3 gives every text and box of a selected label twice.
    if {[llength $texts] == 2 * [llength $layers]} {
        set texts [lmap {one two} $texts {set one}]
        set boxes [lmap {one two} $boxes {set one}]
    }
    if {[llength $texts] != [llength $layers] || [llength $boxes] != [llength $layers]} {
        error "unreadable labels in $name"
    }

    set pins {}
    foreach text $texts layer $layers area $boxes {
        lassign $area x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        set cy [expr {($y1 + $y2) / 2}]
        if {$x1 == $x2 || $y1 == $y2} {
            box values $cx $cy $cx $cy
            select chunk $layer
            lassign [select bbox] x1 y1 x2 y2
            select clear
        }
        dict lappend pins $text [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2 $cx $cy] {expr {$value / 200.0}}]]
    }

    # The bounding box of the block's deep n-well, if it has any. An empty
    # selection still reports a small box at the origin.
    select top cell
    expand
    box values {*}$bounds
    select area dnwell
    lassign [select bbox] d1 d2 d3 d4
    select clear
    set pocket {}
    if {$d3 - $d1 > 200 && $d4 - $d2 > 200} {
        set pocket [lmap value [list $d1 $d2 $d3 $d4] {expr {$value / 200.0}}]
    }
    return [dict create bounds [lmap value $bounds {expr {$value / 200.0}}] pins $pins pocket $pocket]
}

# Paint of one layer within a label's width and up to reach um above and
# below it, subcells included, in the macro
proc pin_reach {instance name layer reach} {
    global placed
    set cell [lindex $placed($instance) 0]
    lassign [label_entry $cell $name $layer] - x1 y1 x2 y2
    load $cell
    select top cell
    expand
    box values [grid $x1] [grid [expr {$y1 - $reach}]] [grid $x2] [grid [expr {$y2 + $reach}]]
    select area $layer
    lassign [lmap value [select bbox] {expr {$value / 200.0}}] f1 f2 f3 f4
    select clear
    load hf_lna
    if {$f3 <= $f1 || $f2 > $y1 || $f4 < $y2} {
        error "no $layer under $cell's label $name"
    }
    return [moved_box $instance $f1 $f2 $f3 $f4]
}

# The rectangle of one layer's paint in a block's own cell at a point of the
# macro
proc paint_at {instance layer x y} {
    global placed info
    lassign $placed($instance) cell px py flip
    lassign [dict get $info($cell) bounds] bx1 by1 bx2
    set u [expr {$flip ? $bx2 - ($x - $px) : $bx1 + ($x - $px)}]
    set v [expr {$by1 + ($y - $py)}]
    load $cell
    box values [grid $u] [grid $v] [grid $u] [grid $v]
    select chunk $layer
    lassign [lmap value [select bbox] {expr {$value / 200.0}}] f1 f2 f3 f4
    select clear
    load hf_lna
    if {$f3 <= $f1 || $f4 <= $f2} {
        error "no $layer in $cell at $x $y"
    }
    return [moved_box $instance $f1 $f2 $f3 $f4]
}

# The deep n-well box of a block in the macro, or nothing
proc pocket {instance} {
    global placed info
    set pocket [dict get $info([lindex $placed($instance) 0]) pocket]
    if {$pocket eq ""} {
        return {}
    }
    return [moved_box $instance {*}$pocket]
}

# One block placed with its lower left corner at x y, mirrored left to right
# if flip is set.
proc place_block {cell instance x y flip} {
    global placed
    box values 0 0 0 0
    getcell $cell
    identify $instance
    if {$flip} {
        sideways
    }
    move to [grid $x] [grid $y]
    select clear
    set placed($instance) [list $cell $x $y $flip]
}

# A block's bounding box in the macro
proc bounds {instance} {
    global placed info
    lassign $placed($instance) cell x y
    lassign [dict get $info($cell) bounds] x1 y1 x2 y2
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}

# A port label's entry, the first on the given layer if one is named
proc label_entry {cell name layer} {
    global info
    if {![dict exists $info($cell) pins $name]} {
        error "$cell has no port label $name"
    }
    foreach entry [dict get $info($cell) pins $name] {
        if {$layer eq "" || [lindex $entry 0] eq $layer} {
            return $entry
        }
    }
    error "$cell has no label $name on $layer"
}

# A point of a block in the macro
proc moved {instance px py} {
    global placed info
    lassign $placed($instance) cell x y flip
    lassign [dict get $info($cell) bounds] bx1 by1 bx2
    if {$flip} {
        return [list [expr {$x + $bx2 - $px}] [expr {$y + $py - $by1}]]
    }
    return [list [expr {$x + $px - $bx1}] [expr {$y + $py - $by1}]]
}

proc moved_box {instance x1 y1 x2 y2} {
    lassign [moved $instance $x1 $y1] u1 v1
    lassign [moved $instance $x2 $y2] u2 v2
    return [list [expr {min($u1, $u2)}] $v1 [expr {max($u1, $u2)}] $v2]
}

# A port's rectangle in the macro
proc pin_at {instance name {layer ""}} {
    global placed
    lassign [label_entry [lindex $placed($instance) 0] $name $layer] - x1 y1 x2 y2
    return [moved_box $instance $x1 $y1 $x2 $y2]
}

# A port label's own point in the macro
proc pin_centre {instance name {layer ""}} {
    global placed
    lassign [label_entry [lindex $placed($instance) 0] $name $layer] - - - - - cx cy
    return [moved $instance $cx $cy]
}

proc middle {low high} {
    return [expr {($low + $high) / 2.0}]
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
set via_pad    {via1 0.1 via2 0.1 via3 0.1 via4 0.2}
set via_least  {via1 0.26 via2 0.3 via3 0.34 via4 1.2}

# A via region with both its metals around it, grown about its centre to the
# least region that holds a cut
proc via {layer x1 y1 x2 y2} {
    global via_metals via_pad via_least
    set least [dict get $via_least $layer]
    if {$x2 - $x1 < $least} {
        set x1 [expr {($x1 + $x2 - $least) / 2.0}]
        set x2 [expr {$x1 + $least}]
    }
    if {$y2 - $y1 < $least} {
        set y1 [expr {($y1 + $y2 - $least) / 2.0}]
        set y2 [expr {$y1 + $least}]
    }
    set pad [dict get $via_pad $layer]
    foreach metal [dict get $via_metals $layer] {
        rect $metal [expr {$x1 - $pad}] [expr {$y1 - $pad}] [expr {$x2 + $pad}] [expr {$y2 + $pad}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Via regions from one metal up to another over the same area
proc stack {from to x1 y1 x2 y2} {
    set vias {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    for {set level [lsearch $vias $from]} {$level < [lsearch $vias $to]} {incr level 2} {
        via [lindex $vias [expr {$level + 1}]] $x1 $y1 $x2 $y2
    }
}

# A cut box for the density check, 0.05 um outside the via region
proc density_via {name layer x1 y1 x2 y2 current} {
    density_cut $name $layer [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}] $current
}

proc port_pin {name layer x1 y1 x2 y2 direction use} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
    port class $direction
    port use $use
}

# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

proc draw {} {
    global blocks info seam_input seam_output seam_bias seam_rail strap_width ground_width edge_gap
    global column_pitch column_width
    global match_ma cancel_ma m3_ma bleed_ma follow_ma sink_ma bias_ma load_ma ripple_ma
    global vdd_ma vss_ma input_ma

    # Read-only cells are copied from the blocks' GDS as they are when the
    # macro is written.
    units internal
    snap internal
    gds readonly true
    gds noduplicates true
    foreach block $blocks {
        read_block $block
    }
    foreach block $blocks {
        set info($block) [block_info $block]
    }

    load hf_lna -force

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    # hf_match at the origin, hf_cancel right of it with x at the same height
    place_block hf_match xmatch 0 0 0
    lassign [bounds xmatch] - - match_right match_top
    set match_x [pin_at xmatch x metal2]
    lassign [dict get $info(hf_cancel) bounds] - by1
    set cancel_x [lindex [dict get $info(hf_cancel) pins x] 0]
    set cancel_y [expr {[middle [lindex $match_x 1] [lindex $match_x 3]] \
        - [middle [lindex $cancel_x 2] [lindex $cancel_x 4]] + $by1}]
    place_block hf_cancel xcancel [expr {$match_right + $seam_input}] $cancel_y 0
    lassign [bounds xcancel] cancel_left cancel_bottom cancel_right cancel_top

    # hf_outbuf right of hf_cancel with z at the same height
    set cancel_z [pin_at xcancel z]
    lassign [dict get $info(hf_outbuf) bounds] - by1
    set outbuf_z [lindex [dict get $info(hf_outbuf) pins z] 0]
    set outbuf_y [expr {[middle [lindex $cancel_z 1] [lindex $cancel_z 3]] \
        - [middle [lindex $outbuf_z 2] [lindex $outbuf_z 4]] + $by1}]
    place_block hf_outbuf xoutbuf [expr {$cancel_right + $seam_output}] $outbuf_y 0
    lassign [bounds xoutbuf] outbuf_left outbuf_bottom outbuf_right outbuf_top

    # hf_bias above hf_outbuf, mirrored so that its ports face left
    place_block hf_bias xbias $outbuf_left [expr {$outbuf_top + $seam_bias}] 1
    lassign [bounds xbias] bias_left bias_bottom bias_right bias_top

    # hf_rail flat above hf_match and hf_cancel, its vddb pin over hf_cancel's
    lassign [pin_at xcancel vddb metal4] e1 - e3 e4
    lassign [dict get $info(hf_rail) bounds] bx1
    lassign [label_entry hf_rail vddb metal4] - r1 - r3
    place_block hf_rail xrail [expr {[middle $e1 $e3] - [middle $r1 $r3] + $bx1}] [expr {$match_top + $seam_rail}] 0
    lassign [bounds xrail] rail_left rail_bottom rail_right rail_top

    # hf_decap above hf_bias
    place_block hf_decap xdecap $bias_left [expr {$bias_top + $seam_bias}] 0
    lassign [bounds xdecap] decap_left decap_bottom decap_right decap_top

    # macro edges
    set left   [expr {-$edge_gap - $ground_width}]
    set bottom [expr {min($cancel_bottom, $outbuf_bottom)}]
    set right  [expr {max($outbuf_right, $bias_right, $decap_right)}]
    set band   $match_top
    set top    [expr {max($rail_top, $decap_top)}]

    # --------------------------------------------------------------------------
    # x, y and vss_in across the input seam
    # --------------------------------------------------------------------------

    set seam_left  $match_right
    set seam_right $cancel_left

    # x: M1's gate bar onto the trunk of hf_cancel through via2
    lassign $match_x - x1 - x2
    set xm [middle $x1 $x2]
    rect metal2 [expr {$seam_left - 0.1}] $x1 [expr {$seam_left + 0.6}] $x2
    rect metal2 [expr {$seam_left + 0.5}] [expr {$xm - 0.35}] [expr {$seam_right - 0.3}] [expr {$xm + 0.35}]
    rect metal3 [expr {$seam_left + 0.5}] [expr {$xm - 0.35}] [expr {[lindex [pin_at xcancel x] 2] - 0.2}] [expr {$xm + 0.35}]
    rect via2 [expr {$seam_left + 0.7}] [expr {$xm - 0.15}] [expr {$seam_right - 0.5}] [expr {$xm + 0.15}]

    # y: M1's drain bar up the seam on metal3 to hf_cancel's y port
    lassign [pin_at xmatch y metal2] - y1 - y2
    lassign [pin_at xcancel y] py1 py2 py3 py4
    rect metal2 [expr {$seam_left - 0.1}] $y1 [expr {$seam_right - 0.4}] $y2
    rect metal3 [expr {$seam_left + 0.1}] $y1 [expr {$seam_right - 0.3}] $py4
    rect metal3 [expr {$seam_left + 0.1}] $py2 [expr {$py3 - 0.2}] $py4
    via via2 [expr {$seam_left + 0.3}] [expr {$y1 + 0.3}] [expr {$seam_right - 0.6}] [expr {$y2 - 0.3}]

    # vss_in: M1's source bar down the seam on metal4
    lassign [pin_at xmatch vss metal2] - s1 - s2
    set leg [list [expr {$seam_left + 0.1}] [expr {$seam_right - 0.1}]]
    rect metal2 [expr {$seam_left - 0.1}] $s1 [expr {$seam_right - 0.4}] $s2
    rect metal3 [expr {$seam_left + 0.1}] $s1 [expr {$seam_right - 0.3}] $s2
    set match_cuts [list [expr {$seam_left + 0.3}] [expr {$s1 + 0.2}] [expr {$seam_right - 0.6}] [expr {$s2 - 0.2}]]
    via via2 {*}$match_cuts
    via via3 {*}$match_cuts

    # --------------------------------------------------------------------------
    # vss_in straps
    # --------------------------------------------------------------------------

    # The input's return runs under hf_match and up the left edge to the two
    # vss_in pins beside rfin, apart from every other supply.
    set ground_top [expr {$bottom + $ground_width}]
    set strap_x2   [expr {$left + $ground_width}]
    lassign [pin_at xcancel vss] f1 f2 f3 f4
    rect metal5 $left $bottom [expr {$f3 + 2.0}] $ground_top
    rect metal5 $left $bottom $strap_x2 $top

    # M1's leg onto the strap
    set land [list [expr {$bottom + 0.7}] [expr {$ground_top - 0.7}]]
    set match_leg [list [expr {[lindex $leg 0] + 0.1}] [lindex $land 0] [expr {[lindex $leg 1] - 0.1}] [lindex $land 1]]
    rect metal4 [lindex $leg 0] [lindex $land 0] [lindex $leg 1] $s2
    via via4 {*}$match_leg

    # M2's foot in hf_cancel down onto the strap. The wider metal3 reaches
    # into the block over the foot and XCz's vss line beside it, so that it
    # leaves no narrow notch against them.
    set foot [list [expr {$f1 - 1.0}] [expr {$f3 + 1.0}]]
    set foot_via3 [list [expr {[lindex $foot 0] + 0.1}] [lindex $land 0] [expr {[lindex $foot 1] - 0.1}] [lindex $land 1]]
    set foot_via4 [list [expr {[lindex $foot 0] - 0.5}] [lindex $land 0] [expr {[lindex $foot 1] + 0.5}] [lindex $land 1]]
    rect metal3 [lindex $foot 0] [lindex $land 0] [lindex $foot 1] [expr {$f2 + 0.5}]
    via via3 {*}$foot_via3
    via via4 {*}$foot_via4

    # --------------------------------------------------------------------------
    # z across the output seam
    # --------------------------------------------------------------------------

    # The z line's via3 keeps 1.2 um from Cc4's bottom plate in hf_outbuf
    # (capm.2b_a), so it sits at hf_cancel's edge.
    lassign $cancel_z z1 z2 z3 z4
    lassign [pin_at xoutbuf z] w1 w2 w3 w4
    rect metal3 [expr {$z3 - 0.5}] $z2 [expr {$z3 + 0.6}] $z4
    via via3 [expr {$z3 + 0.1}] [expr {$w2 + 0.1}] [expr {$z3 + 0.5}] [expr {$w4 - 0.1}]
    rect metal4 [expr {$z3 + 0.1}] $w2 $w3 $w4

    # --------------------------------------------------------------------------
    # Bias lines
    # --------------------------------------------------------------------------

    # Each of hf_bias's port buses runs out into the seam to its own column.
    # vb4 and vbn turn down to the seam above hf_outbuf, vbb down to hf_cancel
    # and vbp up to the band above hf_match.
    set columns {}
    foreach net {vb4 vbn vbb vbp} k {1 2 3 4} {
        set cx [expr {$bias_left - $k * $column_pitch + 0.2}]
        dict set columns $net [list [expr {$cx - $column_width / 2.0}] [expr {$cx + $column_width / 2.0}]]
        lassign [pin_at xbias $net] b1 b2 b3 b4
        rect metal4 [expr {$cx - $column_width / 2.0}] $b2 [expr {$b1 + 0.1}] $b4
    }

    # vb4 and vbn along the seam between hf_outbuf and hf_bias. vbn's column
    # is the outer one, so its lane runs below vb4's, and it turns down west
    # of vb4 so that the two never cross.
    set lane_vbn [list [expr {$outbuf_top + 0.4}] [expr {$outbuf_top + 0.9}]]
    set lane_vb4 [list [expr {$outbuf_top + 1.2}] [expr {$outbuf_top + 1.7}]]
    foreach net {vb4 vbn} lane [list $lane_vb4 $lane_vbn] {
        lassign [dict get $columns $net] c1 c2
        lassign [pin_at xbias $net] - b2 - b4
        rect metal4 $c1 [lindex $lane 0] $c2 $b4
    }

    # vb4: Rb4's upper head is crossed by g5 on metal2, so its metal1 is drawn
    # up past g5 before the stack to metal4.
    lassign [pin_reach xoutbuf vb4 metal1 3.0] h1 h2 h3 h4
    if {[lindex [pin_at xoutbuf g5 metal2] 3] > $h4 - 0.3} {
        error "g5 runs above Rb4's upper head in hf_outbuf"
    }
    set hx [middle $h1 $h3]
    set head [list [expr {$h4 + 0.4}] [expr {$h4 + 1.2}]]
    rect metal1 $h1 $h4 $h3 [expr {[lindex $head 1] + 0.1}]
    stack metal1 metal4 [expr {$hx - 0.2}] [lindex $head 0] [expr {$hx + 0.2}] [lindex $head 1]
    rect metal4 [expr {$hx - 0.3}] [lindex $head 0] [expr {$hx + 0.3}] [lindex $lane_vb4 1]
    rect metal4 [lindex [dict get $columns vb4] 0] [lindex $lane_vb4 0] [expr {$hx + 0.3}] [lindex $lane_vb4 1]

    # vbn: down beside Rb4 and under it to Rg5's lower head
    lassign [pin_reach xoutbuf vbn metal1 3.0] n1 n2 n3 n4
    set nx [middle $n1 $n3]
    set run [list [expr {$hx - 1.25}] [expr {$hx - 0.75}]]
    stack metal1 metal4 [expr {$nx - 0.2}] [expr {$n2 + 0.3}] [expr {$nx + 0.2}] [expr {$n4 - 0.3}]
    rect metal4 [lindex $run 0] [expr {$n2 + 0.2}] [expr {$nx + 0.23}] [expr {$n4 - 0.2}]
    rect metal4 [lindex $run 0] [expr {$n2 + 0.2}] [lindex $run 1] [lindex $lane_vbn 1]
    rect metal4 [lindex [dict get $columns vbn] 0] [lindex $lane_vbn 0] [lindex $run 1] [lindex $lane_vbn 1]

    # vbb: down to hf_cancel's port on metal2
    lassign [dict get $columns vbb] c1 c2
    lassign [pin_at xcancel vbb] v1 v2 v3 v4
    lassign [pin_at xbias vbb] - b2 - b4
    set turn [expr {$v4 + 1.0}]
    rect metal4 $c1 $turn $c2 $b4
    stack metal2 metal4 [expr {$c1 - 0.1}] $turn [expr {$c2 + 0.1}] [expr {$turn + 0.5}]
    rect metal2 [expr {$c1 - 0.2}] $v2 [expr {$c2 + 0.2}] [expr {$turn + 0.6}]
    rect metal2 [expr {$v3 - 0.2}] $v2 [expr {$c2 + 0.2}] $v4

    # vbp: up the seam to the band under hf_rail, then along hf_match's top
    # edge to its port on metal2
    lassign [dict get $columns vbp] c1 c2
    lassign [pin_at xbias vbp] - b2 - b4
    lassign [pin_at xmatch vbp] p1 p2 p3 p4
    set lane_vbp [list [expr {$band + 0.3}] [expr {$band + 0.8}]]
    rect metal4 $c1 $b2 $c2 [lindex $lane_vbp 1]
    stack metal2 metal4 [expr {$c1 - 0.1}] [lindex $lane_vbp 0] [expr {$c2 + 0.1}] [lindex $lane_vbp 1]
    rect metal2 $p1 [lindex $lane_vbp 0] [expr {$c2 + 0.1}] [lindex $lane_vbp 1]
    rect metal2 $p1 [expr {$p4 - 0.5}] $p3 [lindex $lane_vbp 1]

    # --------------------------------------------------------------------------
    # vdd and vss straps
    # --------------------------------------------------------------------------

    # vdd and vss straps over hf_bias's left end, vdd nearer the seam
    set vdd_strap [list [expr {$bias_left + 3.0}] [expr {$bias_left + 3.0 + $strap_width}]]
    set vss_strap [list [expr {[lindex $vdd_strap 1] + 2.0}] [expr {[lindex $vdd_strap 1] + 2.0 + $strap_width}]]
    lassign $vdd_strap d1 d2
    lassign $vss_strap g1 g2

    # vdd from hf_match's stub along the band. hf_rail leaves no room above
    # hf_match, so the cuts sit on the metal3 line along its top edge, which
    # the stub joins, and the row runs over hf_match's top edge.
    lassign [pin_at xmatch vdd metal3] - - - m4
    set mx [lindex [pin_centre xmatch vdd metal3] 0]
    set row [list [expr {$band - $strap_width}] $band]
    set match_vdd [list [expr {$mx - 5.0}] [expr {$m4 - 1.6}] [expr {$mx + 1.8}] [expr {$m4 - 0.3}]]
    via via3 {*}$match_vdd
    via via4 {*}$match_vdd
    rect metal5 [expr {$mx - 5.2}] [lindex $row 0] $d2 [lindex $row 1]

    # hf_bias's top and bottom buses, each widened on its outer side
    lassign [pin_at xbias vdd] - t2 - t4
    lassign [pin_at xbias vss] - u2 - u4
    set bias_vdd [list [expr {$d1 + 0.2}] [expr {$t4 + 0.25}] [expr {$d2 - 0.2}] [expr {$t4 + 1.45}]]
    set bias_vss [list [expr {$g1 + 0.2}] [expr {$u2 - 1.45}] [expr {$g2 - 0.2}] [expr {$u2 - 0.25}]]
    rect metal4 $d1 $t4 $d2 [expr {$t4 + 1.65}]
    rect metal4 $g1 [expr {$u2 - 1.65}] $g2 $u2
    via via4 {*}$bias_vdd
    via via4 {*}$bias_vss

    # hf_outbuf's rails from above, through a stack from metal2 to metal5
    lassign [pin_at xoutbuf vdd] - r2 - r4
    lassign [pin_at xoutbuf vss] - q2 - q4
    set outbuf_vdd [list [expr {$d1 + 0.2}] [expr {$r2 + 0.2}] [expr {$d2 - 0.2}] [expr {$r4 - 0.2}]]
    set outbuf_vss [list [expr {$g1 + 0.2}] [expr {$q2 + 0.2}] [expr {$g2 - 0.2}] [expr {$q4 - 0.2}]]
    stack metal2 metal4 {*}$outbuf_vdd
    stack metal2 metal4 {*}$outbuf_vss
    set outbuf_vdd_via4 [list [expr {$d1 + 0.2}] [expr {$r4 - 3.6}] [expr {$d2 - 0.2}] [expr {$r4 - 0.2}]]
    set outbuf_vss_via4 [list [expr {$g1 + 0.2}] [expr {$q4 - 3.6}] [expr {$g2 - 0.2}] [expr {$q4 - 0.2}]]
    via via4 {*}$outbuf_vdd_via4
    via via4 {*}$outbuf_vss_via4

    # vdd down from the crown, vss down from hf_decap's bottom bus
    set jog [list [expr {$r2 - 5.0}] [expr {$r2 - 1.0}]]
    rect metal5 $d1 [lindex $jog 0] $d2 $top

    # vdd down the seam to hf_cancel's rail, met along its lower edge
    set sx [list [expr {$cancel_right + 0.4}] [expr {$cancel_right + 0.4 + $strap_width}]]
    lassign [pin_at xcancel vdd] c1 c2 c3 c4
    set pad [list [expr {$cancel_bottom - 7.0}] $cancel_bottom]
    rect metal5 [lindex $sx 0] [lindex $jog 0] $d2 [lindex $jog 1]
    rect metal5 [lindex $sx 0] [lindex $pad 0] [lindex $sx 1] [lindex $jog 1]
    rect metal4 $c1 [lindex $pad 0] [expr {$outbuf_left - 0.4}] [expr {$cancel_bottom + 0.3}]
    set cancel_vdd [list [expr {[lindex $sx 0] + 0.2}] [expr {[lindex $pad 0] + 0.3}] \
                         [expr {[lindex $sx 1] - 0.2}] [expr {[lindex $pad 1] - 0.5}]]
    via via4 {*}$cancel_vdd

    # The supply pins sit on the right edge at the ends of hf_decap's buses,
    # vdd along its top edge and vss along its bottom edge, so that the bonds
    # meet the decoupling first. A strap runs along each bus to the pin, and
    # each bus takes a via array at both ends for the ripple current.
    lassign [pin_centre xdecap vdd metal4] - ky
    lassign [pin_centre xdecap vss metal4] - ly
    lassign [paint_at xdecap metal4 [expr {$d1 + 1.0}] $ky] k1 k2 - k4
    lassign [paint_at xdecap metal4 [expr {$g1 + 1.0}] $ly] - l2 - l4
    set vdd_pin [list $k2 [expr {$k2 + $strap_width}]]
    set vss_pin [list $l2 [expr {$l2 + $strap_width}]]
    set decap_vdd [list [expr {$k1 + 0.2}] [expr {$k2 + 0.2}] [expr {$d2 - 0.2}] [expr {$k4 - 0.2}]]
    set decap_vss [list [expr {$g1 + 0.2}] [expr {$l2 + 0.2}] [expr {$g2 + 8.0}] [expr {$l4 - 0.2}]]
    set end_vdd   [list [expr {$decap_right - 12.0}] [expr {$k2 + 0.2}] [expr {$decap_right - 0.2}] [expr {$k4 - 0.2}]]
    set end_vss   [list [expr {$decap_right - 12.0}] [expr {$l2 + 0.2}] [expr {$decap_right - 0.2}] [expr {$l4 - 0.2}]]
    rect metal5 [expr {$k1 + 0.1}] [lindex $vdd_pin 0] $right [lindex $vdd_pin 1]
    rect metal5 $g1 [lindex $vss_pin 0] $right [lindex $vss_pin 1]
    rect metal5 $g1 [expr {$q4 - 3.8}] $g2 [lindex $vss_pin 1]
    foreach area [list $decap_vdd $decap_vss $end_vdd $end_vss] {
        via via4 {*}$area
    }

    # --------------------------------------------------------------------------
    # hf_rail's supplies
    # --------------------------------------------------------------------------

    # vddb from hf_cancel's pin up through the free space above hf_cancel
    lassign [pin_at xrail vddb metal4] - - - rail_vddb
    rect metal4 $e1 $e4 $e3 $rail_vddb

    # vdd along hf_rail's top bus, on the bus itself
    lassign [pin_at xrail vdd metal4] a1 a2 a3 a4
    set crown_vdd [list [expr {$a3 - 10.2}] [expr {$rail_top - $strap_width}] $d2 $rail_top]
    set rail_vdd [list [expr {$a3 - 10.0}] [expr {$rail_top - 2.8}] [expr {$a3 - 0.2}] [expr {$rail_top - 0.3}]]
    rect metal5 {*}$crown_vdd
    via via4 {*}$rail_vdd

    # vss_in: hf_rail's riser along its left edge, under the strap
    lassign [pin_at xrail vss metal4] h1 h2 h3 h4
    if {$h1 < $left || $h3 > $strap_x2} {
        error "hf_rail's vss riser lies outside the vss_in strap"
    }
    via via4 [expr {$h1 + 0.3}] [expr {$h2 + 1.0}] [expr {$h3 - 0.3}] [expr {$h4 - 1.0}]

    # --------------------------------------------------------------------------
    # rfout
    # --------------------------------------------------------------------------

    lassign [pin_at xoutbuf rfout] o1 o2 o3 o4
    rect metal3 [expr {$o3 - 0.5}] $o2 $right $o4

    # --------------------------------------------------------------------------
    # Substrate
    # --------------------------------------------------------------------------

    # vss_in and vss both tap the substrate, so the input's side is marked as
    # its own substrate (isosub, GDS 81/53) up to the middle of the gap to
    # the output's blocks. A deep n-well pocket under the mark would join its
    # p-well to the marked substrate, so each block's deep n-well is left out
    # of it.
    rect isosub $left $bottom [middle [expr {max($cancel_right, $rail_right)}] $outbuf_left] $top
    foreach instance {xmatch xcancel xrail} {
        set hole [pocket $instance]
        if {$hole ne ""} {
            box values {*}[lmap value $hole {grid $value}]
            erase isosub
        }
    }

    # --------------------------------------------------------------------------
    # Inner nets
    # --------------------------------------------------------------------------

    # nets between the blocks, named as in ip/hf_lna.spice for probes
    pin x   metal3 [expr {$seam_left + 0.6}] [expr {$xm - 0.3}] [expr {$seam_left + 1.2}] [expr {$xm + 0.3}]
    pin y   metal3 [expr {$seam_left + 0.2}] [expr {$y2 + 1.0}] [expr {$seam_right - 0.4}] [expr {$y2 + 2.0}]
    pin z   metal4 [expr {$z3 + 1.0}] $w2 [expr {$z3 + 2.0}] $w4
    foreach net {vb4 vbn vbb vbp} {
        lassign [dict get $columns $net] c1 c2
        lassign [pin_at xbias $net] - b2 - b4
        pin $net metal4 [expr {$c2 + 0.05}] $b2 [expr {$c2 + 0.25}] $b4
    }

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------

    # rfin between the two vss_in pins on the left edge
    lassign [pin_at xmatch rfin metal4] - i2 - i4
    rect metal4 $left $i2 1.0 $i4
    port_pin rfin metal4 $left $i2 [expr {$left + 1.0}] $i4 input signal
    port_pin vss_in metal5 $left [expr {$i2 - 6.0}] $strap_x2 [expr {$i2 - 1.0}] inout ground
    port_pin vss_in metal5 $left [expr {$i4 + 1.0}] $strap_x2 [expr {$i4 + 6.0}] inout ground

    port_pin rfout metal3 [expr {$right - 1.0}] $o2 $right $o4 output signal

    # en at the end of hf_bias's en bus, which reaches the right edge
    lassign [pin_at xbias en metal4] n1 n2 n3 n4
    if {$n3 < $right - 0.01} {
        error "hf_bias's en bus ends [expr {$right - $n3}] um short of the right edge"
    }
    port_pin en metal4 [expr {$right - 1.0}] $n2 $right $n4 input signal
    port_pin vdd metal5 [expr {$right - 1.0}] [lindex $vdd_pin 0] $right [lindex $vdd_pin 1] inout power
    port_pin vss metal5 [expr {$right - 1.0}] [lindex $vss_pin 0] $right [lindex $vss_pin 1] inout ground

    # --------------------------------------------------------------------------
    # Current density
    # --------------------------------------------------------------------------

    density_metal vdd_row          metal5 $strap_width $match_ma
    density_metal vdd_strap        metal5 $strap_width [expr {hypot($vdd_ma, $ripple_ma)}]
    density_metal vdd_seam         metal5 $strap_width $m3_ma
    density_metal vdd_match_stub   metal3 2.0 $match_ma
    density_via   vdd_match_via3   via3 {*}$match_vdd $match_ma
    density_via   vdd_match_via4   via4 {*}$match_vdd $match_ma
    density_via   vdd_bias_via4    via4 {*}$bias_vdd $bias_ma
    density_via   vdd_outbuf_via2  via2 {*}$outbuf_vdd $follow_ma
    density_via   vdd_outbuf_via3  via3 {*}$outbuf_vdd $follow_ma
    density_via   vdd_outbuf_via4  via4 {*}$outbuf_vdd_via4 $follow_ma
    density_via   vdd_cancel_via4  via4 {*}$cancel_vdd $m3_ma
    density_metal vdd_cancel_pad   metal4 [expr {[lindex $pad 1] - [lindex $pad 0]}] $m3_ma
    density_metal vdd_crown        metal5 [expr {[lindex $crown_vdd 3] - [lindex $crown_vdd 1]}] $bleed_ma
    density_via   vdd_rail_via4    via4 {*}$rail_vdd $bleed_ma
    density_metal vddb_riser       metal4 [expr {$e3 - $e1}] $bleed_ma
    density_via   vdd_decap_via4   via4 {*}$decap_vdd $ripple_ma
    density_via   vdd_pin_via4     via4 {*}$end_vdd $ripple_ma
    density_metal vdd_pin_strap    metal5 $strap_width [expr {hypot($vdd_ma, $ripple_ma)}]

    density_metal vss_strap        metal5 $strap_width [expr {hypot($vss_ma, $ripple_ma)}]
    density_via   vss_decap_via4   via4 {*}$decap_vss $ripple_ma
    density_via   vss_pin_via4     via4 {*}$end_vss $ripple_ma
    density_metal vss_pin_strap    metal5 $strap_width [expr {hypot($vss_ma, $ripple_ma)}]
    density_via   vss_bias_via4    via4 {*}$bias_vss $bias_ma
    density_via   vss_outbuf_via2  via2 {*}$outbuf_vss $sink_ma
    density_via   vss_outbuf_via3  via3 {*}$outbuf_vss $sink_ma
    density_via   vss_outbuf_via4  via4 {*}$outbuf_vss_via4 $sink_ma

    density_metal vss_in_bottom    metal5 $ground_width $input_ma
    density_metal vss_in_left      metal5 $ground_width $input_ma
    density_via   vss_in_m1_via2   via2 {*}$match_cuts $match_ma
    density_via   vss_in_m1_via3   via3 {*}$match_cuts $match_ma
    density_metal vss_in_m1_leg    metal4 [expr {[lindex $leg 1] - [lindex $leg 0]}] $match_ma
    density_via   vss_in_m1_via4   via4 {*}$match_leg $match_ma
    density_metal vss_in_m2_foot   metal3 [expr {[lindex $foot 1] - [lindex $foot 0]}] $cancel_ma
    density_via   vss_in_m2_via3   via3 {*}$foot_via3 $cancel_ma
    density_via   vss_in_m2_via4   via4 {*}$foot_via4 $cancel_ma

    density_metal rfout_line       metal3 [expr {$o4 - $o2}] $load_ma

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    foreach instance {xmatch xcancel xrail xoutbuf xbias xdecap} {
        puts [format "block %s origin %.3f %.3f" $instance {*}[lrange [bounds $instance] 0 1]]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width  [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    puts [format "size hf_lna width_um %.2f height_um %.2f area_um2 %.0f" $width $height [expr {$width * $height}]]
    select clear

    file mkdir build/gds build/lef
    gds write build/gds/hf_lna.gds
    lef write build/lef/hf_lna.lef -pinonly
}

if {[catch {draw} message]} {
    puts "layout error: $message"
    puts $::errorInfo
}
quit -noprompt
