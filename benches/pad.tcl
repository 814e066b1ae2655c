# ------------------------------------------------------------------------------
# pad.tcl   S11 and NF from the pad bench
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

set folder $env(SIGNOFF_DIR)
set source_ohm 50.0

set band [hfmeas::raw::plot [hfmeas::raw::read [file join $folder pad_band.raw]] *]
set s11_db {}
foreach vs [hfmeas::raw::vector $band v(src)] vp [hfmeas::raw::vector $band v(rfin)] {
    lappend s11_db [hfmeas::db20 [hfmeas::cabs [hfmeas::s11_from_port $vp $vs]]]
}
hfmeas::emit s11_max_db [lindex [hfmeas::worst max $s11_db] 0]

set noise [hfmeas::raw::plot [hfmeas::raw::read [file join $folder pad_noise.raw]] *]
set nf {}
foreach density [hfmeas::raw::vector $noise inoise_spectrum] {
    lappend nf [hfmeas::nf_db $density $source_ohm]
}
hfmeas::emit nf_max_db [lindex [hfmeas::worst max $nf] 0]
