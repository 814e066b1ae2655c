# ------------------------------------------------------------------------------
# hf_bias.tcl   Layout of the bias generator and references
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] include drawing.tcl]

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

# Generator offsets, in um: gate head centre beyond the diffusion edge, and the
# guard ring contact centre beyond the diffusion edge and the outer column.
set head_offset  {n 0.275 p 0.32}
set guard_offset {n 0.785 p 0.83}
set guard_side   0.57
set well_margin  0.35
set generators   {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
                  n_lvt sky130_fd_pr__nfet_01v8_lvt}

proc polarity {type} {
    return [string index $type 0]
}

# The generator rounds each half pitch up to the 5 nm grid, so l = 0.18 is
# drawn at 0.48 um.
proc finger_pitch {l fingers min_effl} {
    if {$fingers == 1} {
        return [expr {$l + 0.29}]
    }
    set half [expr {max($l, $min_effl) / 2.0 + 0.145}]
    return [expr {ceil($half * 200.0 - 1e-6) / 100.0}]
}

# A MOS device as a dictionary. Options: -rows, -min_effl, -active (fingers
# that are not dummies), -left (dummies left of them, half the rest unless
# given) and -interleave. Poly contacts stay at both finger ends (min_allc 0),
# which the generator would otherwise alternate below l = 0.26 um. With
# -interleave the generator alternates them: finger 0 is contacted at its
# lower end, finger 1 at its upper end, and so on.
proc mos {name type x y w l fingers args} {
    global head_offset generators
    set options [dict merge [list -rows 1 -min_effl 0.185 -active $fingers -left {} -interleave 0] $args]
    set rows       [dict get $options -rows]
    set min_effl   [dict get $options -min_effl]
    set active     [dict get $options -active]
    set left       [dict get $options -left]
    set interleave [dict get $options -interleave]
    if {$left eq ""} {
        set left [expr {($fingers - $active) / 2}]
    }
    set contacts [expr {$interleave ? {} : {min_allc 0}}]
    place $name [dict get $generators $type] $x $y w $w l $l nf $fingers m $rows guard 1 \
        min_effl $min_effl {*}$contacts
    set head [dict get $head_offset [polarity $type]]
    set pitch [finger_pitch $l $fingers $min_effl]
    # rows sit a head contact and a poly space apart
    set row_pitch [expr {$w + 2.0 * $head + 0.33 + 0.21}]
    return [dict create name $name type [polarity $type] x $x y $y w $w l $l fingers $fingers \
        active $active left $left interleave $interleave rows $rows pitch $pitch \
        head $head row_pitch $row_pitch]
}

proc column {dev k} {
    dict with dev {}
    return [expr {$x + ($k - $fingers / 2.0) * $pitch}]
}

proc finger {dev j} {
    dict with dev {}
    return [expr {$x + ($j + 0.5 - $fingers / 2.0) * $pitch}]
}

proc range {first last} {
    set values {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend values $k
    }
    return $values
}

# Dummy pairs {finger column} for -dummy. Every dummy on a side ties to the
# outer column, so the ties on that side merge into one strip of local
# interconnect across the dummy heads.
proc dummies {dev} {
    dict with dev {}
    set pairs {}
    for {set j 0} {$j < $left} {incr j} {
        lappend pairs [list $j 0]
    }
    for {set j [expr {$left + $active}]} {$j < $fingers} {incr j} {
        lappend pairs [list $j $fingers]
    }
    return $pairs
}

# Columns of a strip whose active fingers sit amid dummy groups: the source
# columns with every dummy column, the drain columns, and the active fingers.
# The active group starts and ends on a source column.
proc columns {dev} {
    dict with dev {}
    set sources [concat [range 0 [expr {$left - 1}]] [range [expr {$left + $active + 1}] $fingers]]
    set drains {}
    for {set k $left} {$k <= $left + $active} {incr k 2} {
        lappend sources $k
        if {$k < $left + $active} {
            lappend drains [expr {$k + 1}]
        }
    }
    return [list [lsort -integer $sources] $drains [range $left [expr {$left + $active - 1}]]]
}

proc row_y {dev r} {
    dict with dev {}
    return [expr {$y + ($r - ($rows - 1) / 2.0) * $row_pitch}]
}

# Half-sizes of the generated cells, used only to line up the rows.
proc mos_size {type w l fingers {rows 1} {min_effl 0.185}} {
    global head_offset guard_offset guard_side well_margin
    set type  [polarity $type]
    set head  [dict get $head_offset $type]
    set pitch [finger_pitch $l $fingers $min_effl]
    set row_pitch [expr {$w + 2.0 * $head + 0.54}]
    return [list [expr {$fingers / 2.0 * $pitch + $guard_side + $well_margin}] \
        [expr {($rows - 1) / 2.0 * $row_pitch + $w / 2.0 + [dict get $guard_offset $type] + $well_margin}]]
}

proc res_size {l} {
    return [list 1.535 [expr {$l / 2.0 + 2.6475 + 0.35}]]
}

# ------------------------------------------------------------------------------
# Path records
# ------------------------------------------------------------------------------

# Via 1 and via 3 cuts are recorded by device and net for the current
# density lines.
set records {}

proc record {owner net kind args} {
    global records
    if {$owner ne ""} {
        lappend records [list $owner $net $kind {*}$args]
    }
}

proc recorded {owner net kind} {
    global records
    set found {}
    foreach item $records {
        if {[lrange $item 0 2] eq [list $owner $net $kind]} {
            lappend found [lrange $item 3 end]
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Routing channel
# ------------------------------------------------------------------------------

# Every net runs as a metal 4 bus through the channel between the two rows.
# Devices reach it by metal 3 stubs, top-row stubs from above and bottom-row
# stubs from below, so a stub crosses other buses and other nets' metal 2
# without a contact. A track may hold several short buses side by side.
set stubs {}

proc bus_y {net} {
    global buses channel_y
    set index 0
    foreach track $buses {
        if {$net in $track} {
            return [expr {$channel_y + $index * 1.0}]
        }
        incr index
    }
    error "no bus for net $net"
}

# Metal 3 from the far end to the bus, via 3 at the bus.
proc riser {net x end side {owner ""}} {
    global stubs
    set bus [bus_y $net]
    if {$side eq "top"} {
        set y1 [expr {$bus - 0.25}]
        set y2 $end
    } else {
        set y1 $end
        set y2 [expr {$bus + 0.25}]
    }
    rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    set cut [list [expr {$x - 0.16}] [expr {$bus - 0.16}] [expr {$x + 0.16}] [expr {$bus + 0.16}]]
    rect via3 {*}$cut
    record $owner $net via3 {*}$cut
    lappend stubs [list $net $x $y1 $y2]
}

# Via 2 over every band (y1 y2 on metal 2) of the net, metal 3 to the bus.
proc stub {net x bands side {owner ""}} {
    set lows  [lmap {y1 y2} $bands {set y1}]
    set highs [lmap {y1 y2} $bands {set y2}]
    if {$side eq "top"} {
        riser $net $x [tcl::mathfunc::max {*}$highs] $side $owner
    } else {
        riser $net $x [tcl::mathfunc::min {*}$lows] $side $owner
    }
    foreach {b1 b2} $bands {
        if {$b2 - $b1 < 0.38} {
            error "band $b1 .. $b2 of $net is too narrow for via 2"
        }
        rect via2 [expr {$x - 0.14}] [expr {$b1 + 0.05}] [expr {$x + 0.14}] [expr {$b2 - 0.05}]
    }
}

# Whether a stub of net at x, from low up to its bus, keeps clear of every
# stub drawn so far. A stub of the same net is kept as far, because two via 3
# cuts closer than their spacing would not merge.
proc clear_of_stubs {net x low} {
    global stubs
    set high [expr {[bus_y $net] + 0.25}]
    foreach item $stubs {
        lassign $item other xo y1 y2
        set apart [expr {abs($x - $xo)}]
        if {$apart < 0.8 && $low < $y2 + 0.3 && $y1 < $high + 0.3} {
            return 0
        }
    }
    return 1
}

# First centre from start on, in steps of 0.05 um, at which every stub
# {net offset ...} of a lower-tier device keeps clear.
proc clear_centre {start low wanted} {
    for {set step 0} {$step < 1000} {incr step} {
        set x [expr {$start + $step * 0.05}]
        set clear 1
        foreach {net offset} $wanted {
            if {![clear_of_stubs $net [expr {$x + $offset}] $low]} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    error "no clear place for stubs $wanted right of $start"
}

# Stubs must keep 0.3 um of metal 3 between them unless they are of one net
# and overlap.
proc check_stubs {} {
    global stubs
    set count [llength $stubs]
    set clashes {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net_a xa a1 a2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] net_b xb b1 b2
            set apart [expr {abs($xa - $xb)}]
            if {$net_a eq $net_b && $apart < 0.5} {
                continue
            }
            if {$apart < 0.8 && $a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {
                lappend clashes [format "%s at %.2f and %s at %.2f" $net_a $xa $net_b $xb]
            }
        }
    }
    if {[llength $clashes] > 0} {
        error "stubs collide: [join $clashes {, }]"
    }
}

# ------------------------------------------------------------------------------
# MOS wiring
# ------------------------------------------------------------------------------

# Options:
#   -a {net columns}   strap over the upper half of each row
#   -b {net columns}   strap over the lower half of each row
#   -gate {net fingers}
#   -ring {columns}    outer columns tied to the guard ring (body at source)
#   -dummy {{finger column} ...}  dummy gates tied to an outer column
#   -stubs {net offset ...}
proc wire {dev side args} {
    set options [dict merge {-a {} -b {} -gate {} -ring {} -dummy {} -stubs {}} $args]
    dict with dev {}
    set bands [dict create]
    set xs [lmap {net offset} [dict get $options -stubs] {expr {$x + $offset}}]
    set stub_lo [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set stub_hi [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set inner [expr {$w >= 2 ? $w / 2.0 - 0.1 : $w / 2.0}]
    set ring_y [expr {$w / 2.0 + ($type eq "n" ? 0.785 : 0.83)}]
    set half_bar [expr {max(0.185, ($l - 0.04) / 2.0)}]

    for {set r 0} {$r < $rows} {incr r} {
        set yr [row_y $dev $r]

        # source and drain straps
        foreach key {-a -b} sign {1 -1} {
            set spec [dict get $options $key]
            if {$spec eq ""} {
                continue
            }
            lassign $spec net columns
            set y1 [expr {$yr + $sign * 0.07}]
            set y2 [expr {$yr + $sign * $inner}]
            set b1 [expr {min($y1, $y2)}]
            set b2 [expr {max($y1, $y2)}]
            set cx [lmap k $columns {column $dev $k}]
            foreach k $columns cxk $cx {
                rect metal1 [expr {$cxk - 0.13}] [expr {$b1 + 0.025}] [expr {$cxk + 0.13}] [expr {$b2 - 0.025}]
                set cut [list [expr {$cxk - 0.13}] [expr {$b1 + 0.085}] [expr {$cxk + 0.13}] [expr {$b2 - 0.085}]]
                rect via1 {*}$cut
                if {$r == 0} {
                    record $name $net via1 $k {*}$cut
                }
            }
            rect metal2 [expr {min([tcl::mathfunc::min {*}$cx] - 0.2, $stub_lo)}] $b1 \
                [expr {max([tcl::mathfunc::max {*}$cx] + 0.2, $stub_hi)}] $b2
            dict lappend bands $net $b1 $b2
        }

        # gate bars at both finger ends, or at the contacted end only
        set gate [dict get $options -gate]
        if {$gate ne ""} {
            lassign $gate net fingers_on
            set gate_xs [lmap {n offset} [dict get $options -stubs] {
                if {$n ne $net} continue
                expr {$x + $offset}
            }]
            set left_x  [expr {[finger $dev [lindex $fingers_on 0]] - $half_bar}]
            set right_x [expr {[finger $dev [lindex $fingers_on end]] + $half_bar}]
            set ends {1 -1}
            if {$interleave} {
                set ends [lsort -unique [lmap j $fingers_on {expr {$j % 2 ? 1 : -1}}]]
                if {[llength $ends] > 1} {
                    error "$name: gate fingers $fingers_on are contacted at both ends"
                }
            }
            foreach end $ends {
                # between two rows one bar covers both heads
                if {$end == -1 && $r > 0} {
                    continue
                }
                set y1 [expr {$yr + $end * ($w / 2.0 + $head - 0.115)}]
                set y2 [expr {$yr + $end * ($w / 2.0 + $head + 0.375)}]
                if {$end == 1 && $r < $rows - 1} {
                    set y2 [expr {[row_y $dev [expr {$r + 1}]] - $w / 2.0 - $head + 0.115}]
                }
                set b1 [expr {min($y1, $y2)}]
                set b2 [expr {max($y1, $y2)}]
                set middle [expr {($b1 + $b2) / 2.0}]
                rect metal1 $left_x $b1 $right_x $b2
                rect via1 [expr {$left_x + 0.055}] [expr {$middle - 0.13}] [expr {$right_x - 0.055}] [expr {$middle + 0.13}]
                set m_lo [expr {min($left_x, [tcl::mathfunc::min {*}$gate_xs] - 0.3)}]
                set m_hi [expr {max($right_x, [tcl::mathfunc::max {*}$gate_xs] + 0.3)}]
                rect metal2 $m_lo $b1 $m_hi $b2
                dict lappend bands $net $b1 $b2
            }
        }

        # outer columns to the guard ring
        foreach k [dict get $options -ring] {
            set cx [column $dev $k]
            set gx [expr {$k == 0 ? $cx - 0.57 : $cx + 0.57}]
            rect locali $cx [expr {$yr - 0.2}] $gx [expr {$yr + 0.2}]
        }

        # Dummy gates to their outer column, at both ends. An interleaved
        # dummy is tied at its contacted end only, and there its tie runs on
        # over the next column inward, which is of its own side's net, because
        # at 0.48 um pitch a tie ending at the finger would sit closer than
        # the local interconnect spacing to that column.
        foreach pair [dict get $options -dummy] {
            lassign $pair j k
            set cx [column $dev $k]
            set fx [finger $dev $j]
            set ends {1 -1}
            if {$interleave} {
                set ends [expr {$j % 2 ? 1 : -1}]
                set reach [column $dev [expr {$k == 0 ? $j + 1 : $j}]]
            }
            foreach end $ends {
                set y1 [expr {$yr + $end * ($w / 2.0 - 0.1)}]
                set y2 [expr {$yr + $end * ($w / 2.0 + $head + 0.085)}]
                if {$interleave} {
                    set x1 [expr {min($cx, $reach) - 0.085}]
                    set x2 [expr {max($cx, $reach) + 0.085}]
                } else {
                    set x1 [expr {min($cx - 0.085, $fx)}]
                    set x2 [expr {max($cx + 0.085, $fx)}]
                }
                rect locali $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
                set y1 [expr {$yr + $end * ($w / 2.0 + $head - 0.115)}]
                set y2 [expr {$yr + $end * ($w / 2.0 + $head + 0.375)}]
                rect metal1 [expr {$fx - 0.145}] $y1 [expr {$fx + 0.145}] $y2
            }
        }
    }

    foreach {net offset} [dict get $options -stubs] {
        if {![dict exists $bands $net]} {
            error "$name: no band of net $net"
        }
        stub $net [expr {$x + $offset}] [dict get $bands $net] $side $name
    }
}

# Resistor ends through a metal 2 jog to stubs beside the contact.
proc resistor {name x y l side top_net top_offset bottom_net bottom_offset} {
    place $name sky130_fd_pr__res_high_po_1p41 $x $y l $l
    foreach sign {1 -1} net [list $top_net $bottom_net] offset [list $top_offset $bottom_offset] {
        set yc [expr {$y + $sign * ($l / 2.0 + 1.0)}]
        set sx [expr {$x + $offset}]
        set cut [list [expr {$x - 0.13}] [expr {$yc - 0.3}] [expr {$x + 0.13}] [expr {$yc + 0.3}]]
        rect via1 {*}$cut
        record $name $net via1 {*}$cut
        rect metal2 [expr {min($x - 0.2, $sx - 0.3)}] [expr {$yc - 0.4}] [expr {max($x + 0.2, $sx + 0.3)}] [expr {$yc + 0.4}]
        stub $net $sx [list [expr {$yc - 0.4}] [expr {$yc + 0.4}]] $side $name
    }
}

# A strip of two-finger switches with one source net and one gate net. Each
# drain column is one switch, strapped on its own over the lower half of the
# strip to a stub above it. Source and gate stubs sit beyond the end columns.
proc switch_strip {dev source gate drains} {
    dict with dev {}
    set sources {}
    for {set k 0} {$k <= $fingers} {incr k 2} {
        lappend sources $k
    }
    set end [expr {$fingers / 2.0 * $pitch + 0.14}]
    wire $dev bottom -a [list $source $sources] -gate [list $gate [range 0 [expr {$fingers - 1}]]] \
        -ring [list 0 $fingers] -stubs [list $source -$end $gate $end]
    set b1 [expr {$y - $w / 2.0}]
    set b2 [expr {$y - 0.07}]
    foreach net $drains k [range 0 [expr {[llength $drains] - 1}]] {
        set cx [column $dev [expr {2 * $k + 1}]]
        rect metal1 [expr {$cx - 0.13}] [expr {$b1 + 0.025}] [expr {$cx + 0.13}] [expr {$b2 - 0.025}]
        rect via1   [expr {$cx - 0.13}] [expr {$b1 + 0.085}] [expr {$cx + 0.13}] [expr {$b2 - 0.085}]
        rect metal2 [expr {$cx - 0.3}] $b1 [expr {$cx + 0.3}] $b2
        stub $net $cx [list $b1 $b2] bottom $name
    }
}

# Stub offsets of a switch strip, for the search of its place.
proc strip_stubs {source gate drains fingers pitch} {
    set end [expr {$fingers / 2.0 * $pitch + 0.14}]
    set wanted [list $source -$end $gate $end]
    foreach net $drains k [range 0 [expr {[llength $drains] - 1}]] {
        lappend wanted $net [expr {(2 * $k + 1 - $fingers / 2.0) * $pitch}]
    }
    return $wanted
}

# MIM capacitor below the channel. The generator centres the dielectric
# (capm) 0.73 um left of the cell centre, with the top plate on metal 4 over
# it and a metal 4 strip on the bottom plate along its right edge.
#
# The bottom plate strip runs up in metal 4 straight into the lowest bus. The
# top plate leaves by a metal 4 tab that drops to a metal 3 stub just below
# the channel, far from the dielectric, because capm.11 keeps unrelated metal 3
# 1.34 um away from it.
proc capacitor {name x y w l top_net top_offset bottom_net} {
    global buses
    if {$bottom_net ne [lindex $buses 0]} {
        error "$name: bottom plate net $bottom_net is not on the lowest bus"
    }
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l
    set lowest [bus_y $bottom_net]

    # top plate tab and its via to the stub
    set tx [expr {$x + $top_offset}]
    set drop [expr {$lowest - 0.25 - 0.3 - 0.25}]
    rect metal4 [expr {$tx - 0.25}] [expr {$y + $l / 2.0 - 0.5}] [expr {$tx + 0.25}] [expr {$drop + 0.25}]
    rect via3   [expr {$tx - 0.16}] [expr {$drop - 0.16}] [expr {$tx + 0.16}] [expr {$drop + 0.16}]
    riser $top_net $tx [expr {$drop - 0.16}] bottom

    # bottom plate strip to the lowest bus
    rect metal4 [expr {$x + $w / 2.0 + 0.43}] [expr {$y + $l / 2.0}] \
        [expr {$x + $w / 2.0 + 0.91}] $lowest
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

proc report_gate {device dev} {
    dict with dev {}
    puts [format "gate %s fingers %d width_um %g length_um %g ends 2" $device [expr {$active * $rows}] $w $l]
}

# The generator ends a strip 0.29 um beyond its outer gate edges, and every
# dummy on a side adds one pitch.
proc report_diffusion {device dev} {
    dict with dev {}
    set right [expr {$fingers - $active - $left}]
    set shared [expr {$active > 1 ? $pitch - $l : 0.0}]
    puts [format "diffusion %s sa %.3f sb %.3f sd %.3f" $device [expr {0.29 + $left * $pitch}] \
        [expr {0.29 + $right * $pitch}] $shared]
}

# A device's tap on a rail: the via 3 cut of its stub at the bus.
proc report_tap {owner net current} {
    set cuts [recorded $owner $net via3]
    if {[llength $cuts] != 1} {
        error "$owner has [llength $cuts] stubs on $net"
    }
    density_cut ${owner}_${net}_via3 via3 {*}[lindex $cuts 0] $current
}

# Diffusion lengths of each switch of a strip, by the schematic's names in
# the order of the drain columns.
proc report_strip {dev names} {
    dict with dev {}
    foreach device $names k [range 0 [expr {[llength $names] - 1}]] {
        puts [format "diffusion %s sa %.3f sb %.3f sd %.3f" $device [expr {0.29 + 2 * $k * $pitch}] \
            [expr {0.29 + ($fingers - 2 * $k - 2) * $pitch}] [expr {$pitch - $l}]]
    }
}

# A resistor's via 1 at one end.
proc report_resistor_end {owner net current} {
    set cuts [recorded $owner $net via1]
    if {[llength $cuts] != 1} {
        error "$owner has [llength $cuts] ends on $net"
    }
    density_cut ${owner}_${net}_via1 via1 {*}[lindex $cuts 0] $current
}

# The generator's mcon column on one diffusion column and the strap's via 1
# over it.
proc report_column {label dev net k current} {
    dict with dev {}
    set xc [column $dev $k]
    density_cut ${label}_mcon mcon [expr {$xc - 0.15}] [expr {$y - $w / 2.0 + 0.05}] \
        [expr {$xc + 0.15}] [expr {$y + $w / 2.0 - 0.05}] $current
    foreach cut [recorded $name $net via1] {
        if {[lindex $cut 0] == $k} {
            density_cut ${label}_via1 via1 {*}[lrange $cut 1 end] $current
            return
        }
    }
    error "no via 1 of $name on column $k"
}

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

# ff, 1.98 V, 85 C, low resistors: schematic operating point, mA a branch
set branch_ma {
    core   0.071
    sink   0.036
    vbp    0.145
    vbb    0.147
    vbn    0.142
    vb4    0.177
    sense  0.005
    block  0.80
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc draw {} {
    global buses channel_y branch_ma

    load hf_bias -force
    units internal
    snap internal

    # channel, bottom to top
    set buses {vss en enb level vb4 vbn vbb vbp sink {feed vddb} tail kick ngate sense pgate vdd}
    set bottom_edge 27.0
    set channel_y   [expr {$bottom_edge + 1.5}]
    set top_edge    [expr {$channel_y + [llength $buses] + 0.5}]
    set gap 0.6

    # --------------------------------------------------------------------------
    # Top row: the pfets in one n-well, the resistors, the level diode
    # --------------------------------------------------------------------------

    # The pgate mirrors and their start-up copy take dummies a side so that
    # each one's mean stress term, 1/(sa + l/2) + 1/(sb + l/2) over its active
    # fingers, lies within 0.02 /um of 0.25 /um (XS1 weighted for its
    # narrower finger). XM3 and XM4 are drawn alike. The vbp unit takes eight
    # a side against Mp. The vbb unit is one finger of the bleed at its
    # 0.48 um pitch, with five dummies a side, which puts its term at
    # 0.719 /um against 0.721 /um for the bleed, whose 24 fingers are drawn
    # without dummies.
    set cursor 0.5
    set pfets {}
    foreach {name w l active left right} {xs3 1 1 1 0 0  xs1 2 1 1 5 5  xm3 5 1 8 3 3
                                          xm4 5 1 8 3 3  xm13 5 1 4 4 4  xm9 5.015 1 16 1 1
                                          xm11 5.09 1 20 1 1  xm6 5 0.5 2 8 8  xm8 5 0.18 1 5 5} {
        set fingers [expr {$active + $left + $right}]
        lassign [mos_size p $w $l $fingers] half_w half_h
        set x [expr {$cursor + $half_w}]
        set y [expr {$top_edge + $half_h}]
        dict set pfets $name [mos $name p $x $y $w $l $fingers -active $active -left $left \
            -interleave [expr {$l < 0.26}]]
        set cursor [expr {$x + $half_w}]
    }
    set well_top [expr {$top_edge + [lindex [mos_size p 5 1 1] 1] * 2.0}]
    rect nwell 0.5 $top_edge $cursor $well_top

    # Start-up: injector gated by sense, and the 3 uA copy that lifts sense. The
    # injector's source is its feed from the enable switch, and its body the
    # shared n-well.
    wire [dict get $pfets xs3] top -a {kick {0}} -b {feed {1}} -gate {sense {0}} \
        -stubs {kick -1.0 sense 0 feed 1.0}
    # The copy's dummies on the drain side sit on sense.
    set xs1 [dict get $pfets xs1]
    wire $xs1 top -a [list sense [range 0 5]] -b [list vdd [range 6 11]] -gate {pgate {5}} \
        -ring {11} -dummy [dummies $xs1] -stubs {sense -1.0 pgate 0 vdd 1.0}

    # multiplier pfets and mirrors, dummies on vdd
    foreach {name drain stubs} {xm3  pgate {pgate -2.0 vdd 2.0}
                                xm4  ngate {ngate -3.0 pgate 0 vdd 3.0}
                                xm13 sink  {sink -2.4 pgate 0 vdd 2.4}
                                xm9  vbn   {vbn -4.0 pgate 0 vdd 4.0}
                                xm11 vb4   {vb4 -4.0 pgate 0 vdd 4.0}} {
        set dev [dict get $pfets $name]
        lassign [columns $dev] sources drains gates
        wire $dev top -a [list vdd $sources] -b [list $drain $drains] -gate [list pgate $gates] \
            -ring [list 0 [dict get $dev fingers]] -dummy [dummies $dev] -stubs $stubs
    }

    # vbp unit, two fingers with its dummies on vdd
    set xm6 [dict get $pfets xm6]
    lassign [columns $xm6] sources drains gates
    wire $xm6 top -a [list vdd $sources] -b [list vbp $drains] -gate [list vbp $gates] \
        -ring {0 18} -dummy [dummies $xm6] -stubs {vbp -0.8 vdd 0.8}

    # vbb unit: its source is vddb, above XRD, and the dummies on its drain
    # side sit on vbb. Its body is the shared n-well.
    set xm8 [dict get $pfets xm8]
    wire $xm8 top -a [list vddb [range 0 5]] -b [list vbb [range 6 11]] -gate {vbb {5}} \
        -dummy [dummies $xm8] -stubs {vbb -0.8 vddb 0.8}

    # resistors, 1.79 kohm Rb and Rs
    set cursor [expr {$cursor + 2.0}]
    foreach {name l top_net bottom_net} {xrs 6.545 kick ngate  xrb 6.545 tail vss} {
        lassign [res_size $l] half_w half_h
        set x [expr {$cursor + $half_w}]
        resistor $name $x [expr {$top_edge + $half_h}] $l top $top_net -0.8 $bottom_net 0.8
        set cursor [expr {$x + $half_w + $gap}]
    }

    # level diode, sixteen fingers of the low-threshold nfet
    lassign [mos_size n 5 1 16] half_w half_h
    set x [expr {$cursor + $half_w}]
    set xd4 [mos xd4 n_lvt $x [expr {$top_edge + $half_h}] 5 1 16]
    lassign [columns $xd4] sources drains gates
    wire $xd4 top -a [list vss $sources] -b [list level $drains] -gate [list level $gates] \
        -ring {0 16} -stubs {level -3.0 vss 4.5}
    set top_right [expr {$x + $half_w}]

    # --------------------------------------------------------------------------
    # Bottom row: multiplier nfets, start-up diode, references, output sinks
    # --------------------------------------------------------------------------

    # Four dummies a side on XM1 and two on XM2 bring both to a mean stress
    # term of 0.30 /um, so no threshold difference appears across Rb. The XM2
    # dummies sit on tail.
    set cursor 0.5
    lassign [mos_size n 5 1 10] half_w half_h
    set x [expr {$cursor + $half_w}]
    set xm1 [mos xm1 n $x [expr {$bottom_edge - $half_h}] 5 1 10 -active 2]
    lassign [columns $xm1] sources drains gates
    wire $xm1 bottom -a [list vss $sources] -b [list ngate $drains] -gate [list ngate $gates] \
        -ring {0 10} -dummy [dummies $xm1] -stubs {ngate -0.8 vss 0.8}
    set cursor [expr {$x + $half_w + $gap}]

    lassign [mos_size n 5 1 12] half_w half_h
    set x [expr {$cursor + $half_w}]
    set xm2 [mos xm2 n $x [expr {$bottom_edge - $half_h}] 5 1 12 -active 8]
    lassign [columns $xm2] sources drains gates
    wire $xm2 bottom -a [list tail $sources] -b [list pgate $drains] -gate [list ngate $gates] \
        -dummy [dummies $xm2] -stubs {pgate -3.0 ngate 0 tail 3.0}
    set cursor [expr {$x + $half_w + $gap}]

    # start-up diode: drain to the top gate head on metal 1, source to vss
    lassign [mos_size n 0.5 8 1] half_w half_h
    set x [expr {$cursor + $half_w}]
    set y [expr {$bottom_edge - $half_h}]
    set xs2 [mos xs2 n $x $y 0.5 8 1]
    set drain  [column $xs2 0]
    set source [column $xs2 1]
    rect metal1 [expr {$drain - 0.115}] [expr {$y + 0.19}] [expr {$x - 3.9}] [expr {$y + 0.9}]
    rect metal1 [expr {$x - 3.98}] [expr {$y + 0.41}] [expr {$x + 3.98}] [expr {$y + 0.9}]
    rect via1   [expr {$x - 3.0}] [expr {$y + 0.525}] [expr {$x - 1.0}] [expr {$y + 0.785}]
    rect metal2 [expr {$x - 3.1}] [expr {$y + 0.41}] [expr {$x - 0.9}] [expr {$y + 0.9}]
    stub sense [expr {$x - 2.5}] [list [expr {$y + 0.41}] [expr {$y + 0.9}]] bottom xs2
    rect locali $source [expr {$y - 0.2}] [expr {$source + 0.57}] [expr {$y + 0.2}]
    rect metal1 [expr {$source - 0.13}] [expr {$y - 0.19}] [expr {$source + 0.13}] [expr {$y + 0.19}]
    rect via1   [expr {$source - 0.13}] [expr {$y - 0.13}] [expr {$source + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x + 2.7}] [expr {$y - 0.2}] [expr {$source + 0.2}] [expr {$y + 0.2}]
    stub vss [expr {$x + 3.2}] [list [expr {$y - 0.2}] [expr {$y + 0.2}]] bottom xs2
    set cursor [expr {$x + $half_w + $gap}]

    # vbn reference: one finger of M5 at its 0.54 um pitch, with nine dummies
    # on its source side and ten on its drain side, for a mean stress term of
    # 0.362 /um against 0.360 /um for M5's 34 fingers between two dummies. The
    # dummies on the drain side sit on vbn.
    lassign [mos_size n 5 0.25 20] half_w half_h
    set x [expr {$cursor + $half_w}]
    set xm10 [mos xm10 n $x [expr {$bottom_edge - $half_h}] 5 0.25 20 -active 1 -left 9]
    wire $xm10 bottom -a [list vss [range 0 9]] -b [list vbn [range 10 20]] -gate {vbn {9}} \
        -ring {0} -dummy [dummies $xm10] -stubs {vbn -0.8 vss 0.8}
    set cursor [expr {$x + $half_w + 1.0}]

    # vb4 replica: two fingers of M4 amid twelve dummies a side, all on level,
    # in its own pocket, for a mean stress term of 0.282 /um against 0.286 /um
    # for M4's 48 fingers. The pocket edge lies 2.185 um beyond the outer
    # columns.
    set fingers 26
    set pocket_half [expr {$fingers * 0.54 / 2.0 + 2.185}]
    set x [expr {$cursor + $pocket_half + 0.4}]
    set y [expr {$bottom_edge - 5.3}]
    set xm12 [mos xm12 n $x $y 5 0.15 $fingers -min_effl 0.25 -active 2]
    set ring [pocket [expr {$x - $pocket_half}] [expr {$y - 4.9}] [expr {$x + $pocket_half}] [expr {$y + 4.9}]]
    lassign [columns $xm12] sources drains gates
    wire $xm12 bottom -a [list level $sources] -b [list vb4 $drains] -gate [list vb4 $gates] \
        -ring [list 0 $fingers] -dummy [dummies $xm12] -stubs {vb4 -0.8 level 0.8}
    # The tap's vdd stub keeps clear of XM13's vdd stub above it. Via 3 areas
    # that overlap on the bus merge into one cut array, which leaves no cut
    # inside XM13's density box.
    set tap_x [expr {$x + 4.0}]
    set tap_y [lindex $ring 3]
    rect mcon   [expr {$tap_x - 0.3}] [expr {$tap_y - 0.085}] [expr {$tap_x + 0.3}] [expr {$tap_y + 0.085}]
    rect metal1 [expr {$tap_x - 0.4}] [expr {$tap_y - 0.2}] [expr {$tap_x + 0.4}] [expr {$tap_y + 0.2}]
    rect via1   [expr {$tap_x - 0.3}] [expr {$tap_y - 0.13}] [expr {$tap_x + 0.3}] [expr {$tap_y + 0.13}]
    rect metal2 [expr {$tap_x - 0.4}] [expr {$tap_y - 0.2}] [expr {$tap_x + 0.4}] [expr {$tap_y + 0.2}]
    stub vdd $tap_x [list [expr {$tap_y - 0.2}] [expr {$tap_y + 0.2}]] bottom
    set cursor [expr {$x + $pocket_half + 0.4 + 1.0}]

    # sink diode, one row of eight fingers as every row of XM5 and XM7
    lassign [mos_size n 5 4 8] half_w half_h
    set x [expr {$cursor + $half_w}]
    set xm14 [mos xm14 n $x [expr {$bottom_edge - $half_h}] 5 4 8]
    wire $xm14 bottom -a {vss {0 2 4 6 8}} -b {sink {1 3 5 7}} -gate {sink {0 1 2 3 4 5 6 7}} \
        -ring {0 8} -stubs {sink -3.0 vss 3.0}
    set cursor [expr {$x + $half_w + $gap}]

    # Sense capacitor, 0.8 pF, under the sink diode. Its dielectric must not
    # straddle a device (capm.10), so its top edge lies on the row's lower
    # edge. It ends on the left edge of XM5, so that it clears the sink stub of
    # XM14 by the 1.34 um of capm.11.
    set size 20
    set x [expr {$cursor - $size / 2.0 + 0.73}]
    set y [expr {$bottom_edge - 2.0 * $half_h - $size / 2.0}]
    capacitor xcs $x $y $size $size sense -0.8 vss

    # vbp and vbb sinks, four rows of eight fingers each
    foreach {name drain} {xm5 vbp xm7 vbb} {
        lassign [mos_size n 5.1 4 8 4] half_w half_h
        set x [expr {$cursor + $half_w}]
        set dev [mos $name n $x [expr {$bottom_edge - $half_h}] 5.1 4 8 -rows 4]
        dict set sinks $name $dev
        wire $dev bottom -a {vss {0 2 4 6 8}} -b [list $drain {1 3 5 7}] \
            -gate {sink {0 1 2 3 4 5 6 7}} -ring {0 8} -stubs [list $drain -4.0 sink 0 vss 4.0]
        set cursor [expr {$x + $half_w + $gap}]
    }
    set bottom_right $cursor

    # --------------------------------------------------------------------------
    # Lower tier: enable switches, inverter and XRD
    # --------------------------------------------------------------------------

    # The tier lies under the short devices at the left of the bottom row.
    # Its stubs rise past that row, so each device is slid right until its
    # stubs clear those drawn before.
    set tier_top [expr {$bottom_edge - 2.0 * [lindex [mos_size n 5 1 1] 1] - 1.2}]
    set cursor 0.5

    # injector feed, one finger
    set wanted {feed -0.85 enb 0 vdd 0.85}
    lassign [mos_size p 4 0.15 1] half_w half_h
    set y [expr {$tier_top - $half_h}]
    set x [clear_centre [expr {$cursor + $half_w}] [expr {$y - $half_h}] $wanted]
    set xe5 [mos xe5 p $x $y 4 0.15 1]
    wire $xe5 bottom -a {feed {0}} -b {vdd {1}} -gate {enb {0}} -ring {1} -stubs $wanted
    set well_left [expr {$x - $half_w}]
    set well_bottom [expr {$y - $half_h}]
    set cursor [expr {$x + $half_w + $gap}]

    # pull-ups gated by en, with the inverter's pfet
    set drains {enb pgate vbp vbb}
    lassign [mos_size p 1 0.5 8] half_w half_h
    set y [expr {$tier_top - $half_h}]
    set wanted [strip_stubs vdd en $drains 8 0.79]
    set x [clear_centre [expr {$cursor + $half_w}] [expr {$y - $half_h}] $wanted]
    set pulls_up [mos xpull_up p $x $y 1 0.5 8]
    switch_strip $pulls_up vdd en $drains
    rect nwell $well_left $well_bottom [expr {$x + $half_w}] $tier_top
    set cursor [expr {$x + $half_w + 1.0}]

    # pull-downs gated by enb
    set drains {ngate sense vbn vb4}
    lassign [mos_size n 1 0.5 8] half_w half_h
    set y [expr {$tier_top - $half_h}]
    set wanted [strip_stubs vss enb $drains 8 0.79]
    set x [clear_centre [expr {$cursor + $half_w}] [expr {$y - $half_h}] $wanted]
    set pulls_down [mos xpull_down n $x $y 1 0.5 8]
    switch_strip $pulls_down vss enb $drains
    set cursor [expr {$x + $half_w + $gap}]

    # inverter's nfet
    set wanted {vss -0.85 enb 0 en 0.85}
    lassign [mos_size n 1 0.5 2] half_w half_h
    set y [expr {$tier_top - $half_h}]
    set x [clear_centre [expr {$cursor + $half_w}] [expr {$y - $half_h}] $wanted]
    set xe1 [mos xe1 n $x $y 1 0.5 2]
    wire $xe1 bottom -a {vss {0 2}} -b {enb {1}} -gate {en {0 1}} -ring {0 2} -stubs $wanted
    set cursor [expr {$x + $half_w + $gap}]

    # source resistor of the vbb unit
    set wanted {vddb -0.8 vdd 0.8}
    lassign [res_size 3.0] half_w half_h
    set y [expr {$tier_top - $half_h}]
    set x [clear_centre [expr {$cursor + $half_w}] [expr {$y - $half_h}] $wanted]
    resistor xrd $x $y 3.0 bottom vddb -0.8 vdd 0.8
    if {$x + $half_w > [dict get $xm12 x] - $pocket_half - 1.5} {
        error "the lower tier runs under the pocket of XM12"
    }

    # --------------------------------------------------------------------------
    # Buses and labels
    # --------------------------------------------------------------------------

    # Ports but en leave at the right edge, en and the probed nets at the left.
    # A bus that shares its track runs only between its own stubs.
    check_stubs
    set right [expr {max($top_right, $bottom_right) + 0.5}]
    foreach track $buses {
        set spans {}
        foreach net $track {
            set yb [bus_y $net]
            if {[llength $track] == 1} {
                set x1 0
                set x2 $right
            } else {
                set xs {}
                foreach item $::stubs {
                    if {[lindex $item 0] eq $net} {
                        lappend xs [lindex $item 1]
                    }
                }
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
                lappend spans [list $x1 $x2]
            }
            rect metal4 $x1 [expr {$yb - 0.25}] $x2 [expr {$yb + 0.25}]
            if {$net in {vbp vbb vb4 vbn vdd vss}} {
                pin $net metal4 [expr {$x2 - 1.0}] [expr {$yb - 0.25}] $x2 [expr {$yb + 0.25}]
            } else {
                pin $net metal4 $x1 [expr {$yb - 0.25}] [expr {$x1 + 1.0}] [expr {$yb + 0.25}]
            }
        }
        set spans [lsort -real -index 0 $spans]
        foreach before [lrange $spans 0 end-1] after [lrange $spans 1 end] {
            if {[lindex $after 0] - [lindex $before 1] < 0.3} {
                error "buses on the track of $track overlap"
            }
        }
    }

    # --------------------------------------------------------------------------
    # Reports
    # --------------------------------------------------------------------------

    foreach {name dev} [list XM2 $xm2 XM3 [dict get $pfets xm3] XM4 [dict get $pfets xm4] \
                             XM13 [dict get $pfets xm13] XM9 [dict get $pfets xm9] \
                             XM11 [dict get $pfets xm11] XM14 $xm14 \
                             XM5 [dict get $sinks xm5] XM7 [dict get $sinks xm7]] {
        report_gate $name $dev
    }

    # reference strips
    foreach {device dev} [list XM12 $xm12 XM10 $xm10 XM6 $xm6 XM8 $xm8] {
        dict with dev {
            puts [format "pitch %s %.3f" $device $pitch]
            puts [format "dummies %s left %d right %d" $device $left [expr {$fingers - $active - $left}]]
        }
    }

    # Diffusion lengths as drawn. BSIM4 takes every device as one strip of nf
    # fingers, which the four-row sinks are not, so they print the ends of one
    # row. That row is drawn exactly as XM14.
    foreach {name dev} [list XM1 $xm1 XM2 $xm2 XM3 [dict get $pfets xm3] XM4 [dict get $pfets xm4] \
                             XM13 [dict get $pfets xm13] XM14 $xm14 XM9 [dict get $pfets xm9] \
                             XM11 [dict get $pfets xm11] XS1 $xs1 XD4 $xd4 \
                             XM12 $xm12 XM10 $xm10 XM6 $xm6 XM8 $xm8] {
        report_diffusion $name $dev
    }
    foreach {name dev} [list XE1 $xe1 XE5 $xe5] {
        report_diffusion $name $dev
    }
    report_strip $pulls_up   {XE2 XE4 XE7 XE8}
    report_strip $pulls_down {XE3 XE6 XE9 XE10}
    foreach name {XM5 XM7} {
        puts "diffusion $name sa 0.29 sb 0.29 sd 0.29"
    }
    foreach name {XS2 XS3} {
        puts "diffusion $name sa 0.29 sb 0.29 sd 0"
    }

    # Current density. Each device reaches its rail through one via 3 cut at
    # the bus, which is printed with the whole branch. The rest of each path
    # (via 2, 0.5 um of metal 3, the metal 2 strap, via 1 and the generator's
    # mcon) has at least that cut's limit, except in the 5 uA sense branch,
    # where the source of XS2 has one mcon and one via 1 cut. No other bus
    # carries more than one branch, on the rails' 0.5 um of metal 4. The
    # injector and XRS carry nanoamperes once the core runs, and the enable
    # switches leakage. The vbb branch reaches vdd through XRD and vddb.
    dict with branch_ma {}
    density_metal vdd_rail metal4 0.5 $block
    density_metal vss_rail metal4 0.5 $block
    density_metal vddb_bus metal4 0.5 $vbb
    foreach {owner current} [list xm3 $core xm4 $core xm13 $sink xm6 $vbp xrd $vbb \
                                 xm9 $vbn xm11 $vb4 xs1 $sense] {
        report_tap $owner vdd $current
    }
    foreach owner {xm8 xrd} {
        report_tap $owner vddb $vbb
    }
    foreach net {vdd vddb} {
        report_resistor_end xrd $net $vbb
    }
    foreach {owner current} [list xm1 $core xrb $core xm14 $sink xm5 $vbp xm7 $vbb \
                                 xm10 $vbn xd4 $vb4 xs2 $sense] {
        report_tap $owner vss $current
    }

    # The one finger of the vbb and vbn units carries its whole branch, and
    # the vb4 replica's drain column carries both of its fingers.
    report_column xm8_drain   $xm8  vbb 6  $vbb
    report_column xm8_source  $xm8  vddb 5 $vbb
    report_column xm10_drain  $xm10 vbn 10 $vbn
    report_column xm10_source $xm10 vss 9  $vbn
    report_column xm12_drain  $xm12 vb4 13 $vb4

    select top cell
    lassign [box values] x1 y1 x2 y2
    set width  [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    puts [format "size hf_bias width_um %.2f height_um %.2f area_um2 %.0f" $width $height [expr {$width * $height}]]
    select clear

    file mkdir build/gds
    gds write build/gds/hf_bias.gds
}

if {[catch {draw} message]} {
    puts "layout error: $message"
}
quit -noprompt
