# ------------------------------------------------------------------------------
# package.tcl   Package and supply figures from the package bench
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

set folder     $env(SIGNOFF_DIR)
set source_ohm 50.0

proc fail {message} {
    puts stderr "package: $message"
    exit 1
}

proc plot {file} {
    global folder
    if {[catch {hfmeas::raw::plot [hfmeas::raw::read [file join $folder $file]] *} plot]} {
        fail $plot
    }
    return $plot
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

# The packaged copy must sit where the die alone sits, or its figures are
# taken on another circuit.
set op [plot package_op.raw]
set die [lindex [hfmeas::raw::vector $op v(rfoutd)] 0]
set level [lindex [hfmeas::raw::vector $op v(rfout)] 0]
if {abs($level - $die) > 0.01} {
    fail "the packaged copy sits at rfout = $level V against $die V for the die alone"
}

# ------------------------------------------------------------------------------
# Gain, match and supply over the band
# ------------------------------------------------------------------------------

set band   [plot package_band.raw]
set gain   {}
set s11    {}
set die    {}
foreach vs [hfmeas::raw::vector $band v(src)] vp [hfmeas::raw::vector $band v(port)] \
        vo [hfmeas::raw::vector $band v(rfout)] rd [hfmeas::raw::vector $band v(rfoutd)] {
    lappend gain   [hfmeas::db20 [hfmeas::cabs [hfmeas::cdiv $vo $vp]]]
    lappend s11    [hfmeas::db20 [hfmeas::cabs [hfmeas::s11_from_port $vp $vs]]]
    lappend die    [hfmeas::db20 [hfmeas::cabs $rd]]
}
set supply {}
foreach rp [hfmeas::raw::vector [plot package_supply.raw] v(rfout)] {
    lappend supply [hfmeas::db20 [hfmeas::cabs $rp]]
}
foreach {name values} [list gain $gain s11 $s11 die $die supply $supply] {
    if {[llength $values] != 61} {
        fail "$name has [llength $values] of the band's 61 points"
    }
}
hfmeas::emit package_gain_min_db [lindex [hfmeas::worst min $gain] 0]
hfmeas::emit package_s11_max_db  [lindex [hfmeas::worst max $s11] 0]
hfmeas::emit package_psr_max_db  [lindex [hfmeas::worst max $supply] 0]
hfmeas::emit die_psr_max_db      [lindex [hfmeas::worst max $die] 0]

# ------------------------------------------------------------------------------
# Rollett K, 10 MHz to 10 GHz
# ------------------------------------------------------------------------------

# The same copy driven from port 1 (forward) and then from port 2 (reverse),
# with both ports in 50 ohm each time
set fwd [plot package_forward.raw]
set rev [plot package_reverse.raw]
set wide {}
foreach {plot name} [list $fwd v(src) $fwd v(port) $fwd v(out) $rev v(vt) $rev v(port) $rev v(out)] {
    set vector [hfmeas::raw::vector $plot $name]
    if {[llength $vector] != 151} {
        fail "$name has [llength $vector] of the 151 points from 10 MHz to 10 GHz"
    }
    lappend wide $vector
}
set k {}
foreach ea [lindex $wide 0] v1a [lindex $wide 1] v2a [lindex $wide 2] \
        eb [lindex $wide 3] v1b [lindex $wide 4] v2b [lindex $wide 5] {
    lappend k [hfmeas::rollett_k_copies $ea $v1a $v2a $eb $v1b $v2b]
}
hfmeas::emit package_k_min [lindex [hfmeas::worst min $k] 0]

# ------------------------------------------------------------------------------
# Noise figure over the band
# ------------------------------------------------------------------------------

set nf {}
foreach density [hfmeas::raw::vector [plot package_noise.raw] inoise_spectrum] {
    lappend nf [hfmeas::nf_db $density $source_ohm]
}
hfmeas::emit package_nf_max_db [lindex [hfmeas::worst max $nf] 0]
