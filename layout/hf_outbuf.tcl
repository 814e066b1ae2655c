# ------------------------------------------------------------------------------
# hf_outbuf.tcl   Layout of the output follower and sink
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] include drawing.tcl]

# ------------------------------------------------------------------------------
# Finger strips
# ------------------------------------------------------------------------------

# Every strip is one generator cell whose fingers share their diffusion. The
# end fingers are dummies, so every active finger has a shared diffusion on
# both sides, as the references in hf_bias do. The pitch is fixed
# through min_effl and poly contacts are kept at both ends (min_allc 0), which
# the generator would otherwise alternate below l = 0.26 um.
set min_effl 0.25
set rules    $sky130::ruleset

proc pitch {l} {
    global min_effl rules
    set half [expr {max($l, $min_effl) / 2.0}]
    return [expr {2.0 * ($half + [dict get $rules gate_to_diffcont])}]
}

proc strip {name x y w l fingers} {
    global min_effl
    place $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf [expr {$fingers + 2}] \
        min_allc 0 min_effl $min_effl guard 1
}

# centre of diffusion column k (0 .. fingers + 2)
proc column {x l fingers k} {
    return [expr {$x + ($k - ($fingers + 2) / 2.0) * [pitch $l]}]
}

# centre of finger j (0 .. fingers + 1, the ends are dummies)
proc finger {x l fingers j} {
    return [expr {$x + ($j + 0.5 - ($fingers + 2) / 2.0) * [pitch $l]}]
}

# Gate bars on metal 1 and 2 over the poly heads of the active fingers, at both
# finger ends, each drawn out to x_end on metal 2.
proc gate_bars {x y w l fingers x_end} {
    set left  [expr {[finger $x $l $fingers 1] - 0.145}]
    set right [expr {[finger $x $l $fingers $fingers] + 0.145}]
    set head  [expr {$w / 2.0 + 0.275}]
    set bars {}
    foreach side {1 -1} {
        set inner [expr {$y + $side * ($head - 0.115)}]
        set outer [expr {$y + $side * ($head + 0.375)}]
        set y1 [expr {min($inner, $outer)}]
        set y2 [expr {max($inner, $outer)}]
        set middle [expr {($y1 + $y2) / 2.0}]
        rect metal1 $left $y1 $right $y2
        rect via1 [expr {$left + 0.1}] [expr {$middle - 0.13}] [expr {$right - 0.1}] [expr {$middle + 0.13}]
        rect metal2 [expr {min($left, $x_end)}] $y1 [expr {max($right, $x_end)}] $y2
        lappend bars $y1 $y2
    }
    return $bars
}

# Dummy gates and outer diffusions tied to the guard ring with local
# interconnect, and the ring then holds them at the strip's source.
proc dummies {x y w l fingers} {
    set half [expr {$w / 2.0}]
    set head [expr {$half + 0.275}]
    set last [expr {$fingers + 2}]
    foreach {k j side} [list 0 0 -1 $last [expr {$fingers + 1}] 1] {
        set xc [column $x $l $fingers $k]
        set xf [finger $x $l $fingers $j]
        foreach end {1 -1} {
            set y1 [expr {$y + $end * ($half - 0.1)}]
            set y2 [expr {$y + $end * ($head + 0.085)}]
            rect locali [expr {min($xc - 0.085, $xf)}] [expr {min($y1, $y2)}] \
                [expr {max($xc + 0.085, $xf)}] [expr {max($y1, $y2)}]
        }
        foreach end {1 -1} {
            set y1 [expr {$y + $end * ($head - 0.115)}]
            set y2 [expr {$y + $end * ($head + 0.375)}]
            rect metal1 [expr {$xf - 0.145}] [expr {min($y1, $y2)}] [expr {$xf + 0.145}] [expr {max($y1, $y2)}]
        }
        set ring [expr {$xc + $side * 0.57}]
        rect locali [expr {min($xc, $ring)}] [expr {$y - 0.2}] [expr {max($xc, $ring)}] [expr {$y + 0.2}]
    }
}

# Via 1 down to the columns in k_list, over y1 .. y2.
proc column_vias {x l fingers k_list y1 y2} {
    foreach k $k_list {
        set xc [column $x $l $fingers $k]
        rect metal1 [expr {$xc - 0.13}] [expr {$y1 - 0.06}] [expr {$xc + 0.13}] [expr {$y2 + 0.06}]
        rect via1   [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] $y2
    }
}

proc range {first last {step 1}} {
    set values {}
    for {set k $first} {$k <= $last} {incr k $step} {
        lappend values $k
    }
    return $values
}

# The diffusion line gives the lengths as drawn: the generator ends a strip
# 0.29 um beyond its outer gate edges, and a dummy on each side adds a pitch.
proc report_strip {name l fingers w} {
    set pitch [pitch $l]
    puts "gate $name fingers $fingers width_um $w length_um $l ends 2"
    puts [format "pitch %s %.3f" $name $pitch]
    puts [format "diffusion %s sa %.3f sb %.3f sd %.3f" $name [expr {0.29 + $pitch}] \
        [expr {0.29 + $pitch}] [expr {$pitch - $l}]]
}

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

# ff, 1.98 V, 85 C, low resistors: schematic operating point, mA
set follower_ma 5.24
set sink_ma     4.66
set load_ma     0.58

# The generator's mcon column and a via 1 column on one diffusion column,
# which carries the current of the two fingers beside it.
proc report_column {name x l fingers k y w y1 y2 current} {
    set xc [column $x $l $fingers $k]
    density_cut ${name}_mcon mcon [expr {$xc - 0.15}] [expr {$y - $w / 2.0 + 0.05}] \
        [expr {$xc + 0.15}] [expr {$y + $w / 2.0 - 0.05}] $current
    density_cut ${name}_via1 via1 [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] $y2 $current
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc draw {} {
    global follower_ma sink_ma load_ma
    load hf_outbuf -force
    units internal
    snap internal

    # floorplan, in um
    set m4_fingers 48
    set m5_fingers 34
    set cc4_x 16.93;  set cc4_y 16.2
    set m4_x  16.68;  set m4_y  38.7
    set m5_x  33.88;  set m5_y  48.05
    set rb4_x 47.7;   set rg5_x 50.35;  set r_y 23.0
    set cg5_x 78.03;  set cg5_y 25.2
    set riser {42.6 44.6}
    set right 103.96
    set top   54.0

    # capacitors, top plate first in the schematic
    place xcc4 sky130_fd_pr__cap_mim_m3_1 $cc4_x $cc4_y w 32 l 32 wmax 50 lmax 50
    place xcg5 sky130_fd_pr__cap_mim_m3_1 $cg5_x $cg5_y w 50 l 50 wmax 50 lmax 50

    # bias resistors, 20 kohm each
    place xrb4 sky130_fd_pr__res_high_po_0p69 $rb4_x $r_y l 40
    place xrg5 sky130_fd_pr__res_high_po_0p69 $rg5_x $r_y l 40

    # follower and sink
    strip xm4 $m4_x $m4_y 5 0.15 $m4_fingers
    strip xm5 $m5_x $m5_y 5 0.25 $m5_fingers
    report_strip XM4 0.15 $m4_fingers 5
    report_strip XM5 0.25 $m5_fingers 5

    # --------------------------------------------------------------------------
    # M4 in its pocket
    # --------------------------------------------------------------------------

    set n $m4_fingers
    set last [expr {$n + 2}]
    set pocket_half [expr {$last * [pitch 0.15] / 2.0 + 2.185}]
    set ring [pocket [expr {$m4_x - $pocket_half}] [expr {$m4_y - 4.9}] [expr {$m4_x + $pocket_half}] [expr {$m4_y + 4.9}]]
    dummies $m4_x $m4_y 5 0.15 $n

    # source columns (odd, and the dummy ends) to rfout, drains to vdd
    set rfout4 [list [expr {$m4_y - 2.5}] [expr {$m4_y - 0.15}]]
    set vdd4   [list [expr {$m4_y + 0.15}] [expr {$m4_y + 2.5}]]
    set rfout4_vias [list [expr {[lindex $rfout4 0] + 0.15}] [expr {[lindex $rfout4 1] - 0.15}]]
    set vdd4_vias   [list [expr {[lindex $vdd4 0] + 0.15}] [expr {[lindex $vdd4 1] - 0.15}]]
    column_vias $m4_x 0.15 $n [concat 0 [range 1 [expr {$n + 1}] 2] $last] {*}$rfout4_vias
    column_vias $m4_x 0.15 $n [range 2 $n 2] {*}$vdd4_vias
    set k0 [column $m4_x 0.15 $n 0]
    rect metal2 [expr {$k0 - 0.2}] [lindex $rfout4 0] [lindex $riser 1] [lindex $rfout4 1]
    rect metal2 0 [lindex $vdd4 0] [expr {[column $m4_x 0.15 $n $n] + 0.2}] [lindex $vdd4 1]

    # n-tap ring to vdd where the drain strap crosses it
    set tap_x [lindex $ring 0]
    rect mcon   [expr {$tap_x - 0.085}] [expr {$m4_y + 0.6}] [expr {$tap_x + 0.085}] [expr {$m4_y + 1.9}]
    rect metal1 [expr {$tap_x - 0.165}] [expr {$m4_y + 0.45}] [expr {$tap_x + 0.165}] [expr {$m4_y + 2.05}]
    rect via1   [expr {$tap_x - 0.13}]  [expr {$m4_y + 0.6}] [expr {$tap_x + 0.13}] [expr {$m4_y + 1.9}]

    # g4: both gate bars to the bottom plate of Cc4 on metal 3
    set bars [gate_bars $m4_x $m4_y 5 0.15 $n 1.0]
    rect metal3 1.0 [expr {$cc4_y + 16.1}] 2.0 [lindex $bars 1]
    foreach {y1 y2} $bars {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect via2 1.36 [expr {$middle - 0.14}] 1.64 [expr {$middle + 0.14}]
    }

    # --------------------------------------------------------------------------
    # M5
    # --------------------------------------------------------------------------

    # The strip ends under the rfout riser, and its drain strap is no wider
    # than the sink current needs, to keep the capacitance on rfout low.
    set n $m5_fingers
    set last [expr {$n + 2}]
    dummies $m5_x $m5_y 5 0.25 $n
    set rfout5 [list [expr {$m5_y - 2.25}] [expr {$m5_y - 0.15}]]
    set vss5   [list [expr {$m5_y + 0.15}] [expr {$m5_y + 2.4}]]
    set rfout5_vias [list [expr {[lindex $rfout5 0] + 0.15}] [expr {[lindex $rfout5 1] - 0.15}]]
    set vss5_vias   [list [expr {[lindex $vss5 0] + 0.15}] [expr {[lindex $vss5 1] - 0.15}]]
    column_vias $m5_x 0.25 $n [range 2 $n 2] {*}$rfout5_vias
    column_vias $m5_x 0.25 $n [concat 0 [range 1 [expr {$n + 1}] 2] $last] {*}$vss5_vias
    rect metal2 [expr {[column $m5_x 0.25 $n 2] - 0.2}] [lindex $rfout5 0] [lindex $riser 1] [lindex $rfout5 1]
    set jog [list [expr {[lindex $riser 1] + 0.4}] [expr {[lindex $riser 1] + 1.4}]]
    rect metal2 0 [lindex $vss5 0] [lindex $jog 1] [lindex $vss5 1]

    # g5: both gate bars joined on metal 3 at the left end
    set g5_x [expr {[column $m5_x 0.25 $n 0] - 1.7}]
    set bars [gate_bars $m5_x $m5_y 5 0.25 $n [expr {$g5_x - 0.5}]]
    rect metal3 [expr {$g5_x - 0.5}] 43.6 [expr {$g5_x + 0.5}] [lindex $bars 1]
    foreach {y1 y2} $bars {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect via2 [expr {$g5_x - 0.14}] [expr {$middle - 0.14}] [expr {$g5_x + 0.14}] [expr {$middle + 0.14}]
    }

    # --------------------------------------------------------------------------
    # Nets between the devices
    # --------------------------------------------------------------------------

    # rfout: M4 source and M5 drain on a metal 3 riser, out at the right edge
    lassign $riser r1 r2
    rect metal3 $r1 [lindex $rfout4 0] $r2 $top
    set via_x [list [expr {$r1 + 0.2}] [expr {$r2 - 0.2}]]
    set via_m4 [list [expr {[lindex $rfout4 0] + 0.2}] [expr {[lindex $rfout4 1] - 0.2}]]
    set via_m5 [list [expr {[lindex $rfout5 0] + 0.2}] [expr {[lindex $rfout5 1] - 0.2}]]
    rect via2 [lindex $via_x 0] [lindex $via_m4 0] [lindex $via_x 1] [lindex $via_m4 1]
    rect via2 [lindex $via_x 0] [lindex $via_m5 0] [lindex $via_x 1] [lindex $via_m5 1]
    rect metal3 $r1 [expr {$top - 1.0}] $right $top

    # g4: Rb4's lower end to the bottom plate of Cc4
    set r_low  [expr {$r_y - 21.0}]
    set r_high [expr {$r_y + 21.0}]
    rect via1   [expr {$rb4_x - 0.13}] [expr {$r_low - 0.5}] [expr {$rb4_x + 0.13}] [expr {$r_low + 0.5}]
    rect metal2 32.4 [expr {$r_low - 0.6}] [expr {$rb4_x + 0.3}] [expr {$r_low + 0.6}]
    rect metal3 32.4 [expr {$r_low - 0.6}] 32.95 [expr {$r_low + 0.6}]
    rect via2   32.55 [expr {$r_low - 0.4}] 32.83 [expr {$r_low + 0.4}]

    # g5: Rg5's upper end to the gate bars and, on metal 4, to Cg5's top plate
    set g5_y1 [expr {$r_high - 0.4}]
    set g5_y2 [expr {$r_high + 0.4}]
    rect metal2 [expr {$g5_x - 0.5}] $g5_y1 [expr {$rg5_x + 0.3}] $g5_y2
    rect via2   [expr {$g5_x - 0.14}] [expr {$g5_y1 + 0.26}] [expr {$g5_x + 0.14}] [expr {$g5_y2 - 0.26}]
    rect via1   [expr {$rg5_x - 0.13}] $g5_y1 [expr {$rg5_x + 0.13}] $g5_y2
    rect metal3 [expr {$rg5_x - 0.3}] $g5_y1 [expr {$rg5_x + 0.3}] $g5_y2
    rect via2   [expr {$rg5_x - 0.14}] [expr {$g5_y1 + 0.1}] [expr {$rg5_x + 0.14}] [expr {$g5_y2 - 0.1}]
    rect via3   [expr {$rg5_x - 0.16}] [expr {$g5_y1 + 0.1}] [expr {$rg5_x + 0.16}] [expr {$g5_y2 - 0.1}]
    rect metal4 [expr {$rg5_x - 0.3}] $g5_y1 [expr {$cg5_x - 24.0}] $g5_y2

    # vss: M5 source to the bottom plate of Cg5, through a metal 3 stub above
    # the plate because via 2 may not sit under the MIM layer
    set stub_x [expr {$cg5_x - 20.18}]
    rect metal2 [lindex $jog 0] [lindex $vss5 0] [lindex $jog 1] 51.8
    rect metal2 [lindex $jog 0] 50.9 [expr {$stub_x + 1.25}] 51.8
    rect metal3 [expr {$stub_x - 0.95}] [expr {$cg5_y + 25.1}] [expr {$stub_x + 0.95}] 51.8
    rect via2   [expr {$stub_x - 0.75}] 51.2 [expr {$stub_x + 0.75}] 51.48

    # --------------------------------------------------------------------------
    # Labels
    # --------------------------------------------------------------------------

    rect metal4 0 15.5 0.6 16.9
    pin z     metal4 0 15.5 0.6 16.9
    pin rfout metal3 [expr {$right - 0.6}] [expr {$top - 1.0}] $right $top
    pin vb4   metal1 [expr {$rb4_x - 0.2}] [expr {$r_high - 0.9}] [expr {$rb4_x + 0.2}] [expr {$r_high + 0.9}]
    pin vbn   metal1 [expr {$rg5_x - 0.2}] [expr {$r_low - 0.9}] [expr {$rg5_x + 0.2}] [expr {$r_low + 0.9}]
    pin vdd   metal2 0 [lindex $vdd4 0] 0.6 [lindex $vdd4 1]
    pin vss   metal2 0 [lindex $vss5 0] 0.6 [lindex $vss5 1]
    pin g4    metal3 1.0 34.0 2.0 35.0
    pin g5    metal2 [expr {$g5_x + 1.0}] $g5_y1 [expr {$g5_x + 2.0}] $g5_y2

    # --------------------------------------------------------------------------
    # Current density
    # --------------------------------------------------------------------------

    set m4_column [expr {2.0 * $follower_ma / $m4_fingers}]
    set m5_column [expr {2.0 * $sink_ma / $m5_fingers}]
    set drain4  [expr {[lindex $vdd4 1] - [lindex $vdd4 0]}]
    set source4 [expr {[lindex $rfout4 1] - [lindex $rfout4 0]}]
    set drain5  [expr {[lindex $rfout5 1] - [lindex $rfout5 0]}]
    set source5 [expr {[lindex $vss5 1] - [lindex $vss5 0]}]
    set m4_cuts [list [lindex $via_x 0] [lindex $via_m4 0] [lindex $via_x 1] [lindex $via_m4 1]]
    set m5_cuts [list [lindex $via_x 0] [lindex $via_m5 0] [lindex $via_x 1] [lindex $via_m5 1]]

    density_metal m2_vdd_rail     metal2 $drain4 $follower_ma
    report_column m4_drain  $m4_x 0.15 $m4_fingers 24 $m4_y 5 {*}$vdd4_vias   $m4_column
    report_column m4_source $m4_x 0.15 $m4_fingers 25 $m4_y 5 {*}$rfout4_vias $m4_column
    density_metal m2_m4_source    metal2 $source4 $follower_ma
    density_cut   via2_m4_source  via2 {*}$m4_cuts $follower_ma
    density_metal m3_rfout_riser  metal3 [expr {$r2 - $r1}] $follower_ma
    density_cut   via2_m5_drain   via2 {*}$m5_cuts $sink_ma
    density_metal m2_m5_drain     metal2 $drain5 $sink_ma
    report_column m5_drain  $m5_x 0.25 $m5_fingers 18 $m5_y 5 {*}$rfout5_vias $m5_column
    report_column m5_source $m5_x 0.25 $m5_fingers 19 $m5_y 5 {*}$vss5_vias   $m5_column
    density_metal m2_vss_rail     metal2 $source5 $sink_ma
    density_metal m3_rfout_out    metal3 1.0 $load_ma

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    select top cell
    lassign [box values] x1 y1 x2 y2
    set width  [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    puts [format "size hf_outbuf width_um %.2f height_um %.2f area_um2 %.0f" $width $height [expr {$width * $height}]]
    select clear

    file mkdir build/gds
    gds write build/gds/hf_outbuf.gds
}

if {[catch {draw} message]} {
    puts "layout error: $message"
}
quit -noprompt
