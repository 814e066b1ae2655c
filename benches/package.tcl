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

# Every packaged copy must sit where the die alone sits, or its figures are
# taken on another circuit.
set op [plot package_op.raw]
set die [lindex [hfmeas::raw::vector $op v(rfoutd)] 0]
foreach copy {rfouts rfouta rfoutb rfoutp} {
    set level [lindex [hfmeas::raw::vector $op v($copy)] 0]
    if {abs($level - $die) > 0.01} {
        fail "copy $copy sits at rfout = $level V against $die V for the die alone"
    }
}

# ------------------------------------------------------------------------------
# Gain, match and supply over the band
# ------------------------------------------------------------------------------

set band   [plot package_band.raw]
set gain   {}
set s11    {}
set supply {}
set die    {}
foreach vs [hfmeas::raw::vector $band v(srcs)] vp [hfmeas::raw::vector $band v(ports)] \
        vo [hfmeas::raw::vector $band v(rfouts)] rp [hfmeas::raw::vector $band v(rfoutp)] \
        rd [hfmeas::raw::vector $band v(rfoutd)] {
    lappend gain   [hfmeas::db20 [hfmeas::cabs [hfmeas::cdiv $vo $vp]]]
    lappend s11    [hfmeas::db20 [hfmeas::cabs [hfmeas::s11_from_port $vp $vs]]]
    lappend supply [hfmeas::db20 [hfmeas::cabs $rp]]
    lappend die    [hfmeas::db20 [hfmeas::cabs $rd]]
}
hfmeas::emit package_gain_min_db [lindex [hfmeas::worst min $gain] 0]
hfmeas::emit package_s11_max_db  [lindex [hfmeas::worst max $s11] 0]
hfmeas::emit package_psr_max_db  [lindex [hfmeas::worst max $supply] 0]
hfmeas::emit die_psr_max_db      [lindex [hfmeas::worst max $die] 0]

# ------------------------------------------------------------------------------
# Rollett K, 10 MHz to 10 GHz
# ------------------------------------------------------------------------------

set wide [plot package_wide.raw]
set k {}
foreach ea [hfmeas::raw::vector $wide v(srca)] v1a [hfmeas::raw::vector $wide v(porta)] \
        v2a [hfmeas::raw::vector $wide v(outa)] eb [hfmeas::raw::vector $wide v(srcb)] \
        v1b [hfmeas::raw::vector $wide v(portb)] v2b [hfmeas::raw::vector $wide v(outb)] {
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
