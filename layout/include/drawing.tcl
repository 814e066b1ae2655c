# ------------------------------------------------------------------------------
# drawing.tcl   Drawing helpers of the follower and bias layouts
# ------------------------------------------------------------------------------

# Coordinates are in um and go to Magic's internal grid of 5 nm.
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}

# One generator cell, moved so that its bounding box is centred on x y. The
# kit's MOS, resistor and MIM generators draw about the cell origin, so the origin
# lands on x y.
proc place {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    if {[instance list celldef $name] eq ""} {
        error "generator $generator drew no cell $name"
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid $x] - ($x2 - $x1) / 2}] [expr {[grid $y] - ($y2 - $y1) / 2}]
    select clear
}

# ------------------------------------------------------------------------------
# Deep n-well pocket
# ------------------------------------------------------------------------------

# dnwell over the box, n-well ring 0.4 um outside and 1.03 um inside its edge,
# and an n-tap ring with local interconnect 0.3 um inside the edge.
proc pocket {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    set out 0.4
    set in  1.03
    rect nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x1 + $in}] [expr {$y2 + $out}]
    rect nwell [expr {$x2 - $in}]  [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    rect nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y1 + $in}]
    rect nwell [expr {$x1 - $out}] [expr {$y2 - $in}]  [expr {$x2 + $out}] [expr {$y2 + $out}]
    set a [expr {$x1 + 0.3}]
    set b [expr {$y1 + 0.3}]
    set c [expr {$x2 - 0.3}]
    set d [expr {$y2 - 0.3}]
    foreach {u1 v1 u2 v2} [list $a $b $a $d  $c $b $c $d  $a $b $c $b  $a $d $c $d] {
        rect nsd [expr {$u1 - 0.185}] [expr {$v1 - 0.185}] [expr {$u2 + 0.185}] [expr {$v2 + 0.185}]
        rect locali [expr {$u1 - 0.085}] [expr {$v1 - 0.085}] [expr {$u2 + 0.085}] [expr {$v2 + 0.085}]
    }
    foreach {u1 v1 u2 v2} [list $a [expr {$b + 0.4}] $a [expr {$d - 0.4}] \
                                $c [expr {$b + 0.4}] $c [expr {$d - 0.4}] \
                                [expr {$a + 0.4}] $b [expr {$c - 0.4}] $b \
                                [expr {$a + 0.4}] $d [expr {$c - 0.4}] $d] {
        rect nsc [expr {$u1 - 0.085}] [expr {$v1 - 0.085}] [expr {$u2 + 0.085}] [expr {$v2 + 0.085}]
    }
    return [list $a $b $c $d]
}

# ------------------------------------------------------------------------------
# Current density lines
# ------------------------------------------------------------------------------

# One line a path, read by the density check against the GDS. A cut box must
# hold exactly the cuts that share the path's current.
proc density_metal {name layer width current} {
    puts [format "density %s metal %s width_um %.3f current_ma %.4f" $name $layer $width $current]
}

proc density_cut {name layer x1 y1 x2 y2 current} {
    puts [format "density %s cut %s box %.3f %.3f %.3f %.3f current_ma %.4f" $name $layer \
        [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $current]
}
