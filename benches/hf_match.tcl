# ------------------------------------------------------------------------------
# hf_match.tcl   Input match of the matching stage bench
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

set folder $env(SIGNOFF_DIR)

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

set op [hfmeas::raw::plot [hfmeas::raw::read [file join $folder hf_match_op.raw]] *]
hfmeas::emit op_x_v [lindex [hfmeas::raw::vector $op v(x)] 0]
hfmeas::emit op_z_v [lindex [hfmeas::raw::vector $op v(z)] 0]

# ------------------------------------------------------------------------------
# Match over the band
# ------------------------------------------------------------------------------

set band [hfmeas::raw::plot [hfmeas::raw::read [file join $folder hf_match_band.raw]] *]
set frequency [hfmeas::raw::scale $band]
set source [hfmeas::raw::vector $band v(src)]
set port   [hfmeas::raw::vector $band v(rfin)]
set x      [hfmeas::raw::vector $band v(x)]
set z      [hfmeas::raw::vector $band v(z)]

set s11_db {}
foreach vs $source vp $port {
    lappend s11_db [hfmeas::db20 [hfmeas::s11_from_port $vp $vs]]
}
hfmeas::emit s11_max_db [lindex [hfmeas::worst max $s11_db] 0]

# Miller gain of the M2 stand-in at 900 MHz
set index [lsearch -exact -real [lmap f $frequency {expr {round([lindex $f 0] / 1e6)}}] 900]
if {$index < 0} {
    puts stderr "hf_match: no 900 MHz point in the band sweep"
    exit 1
}
hfmeas::emit zx_gain_900 [hfmeas::cabs [hfmeas::cdiv [lindex $z $index] [lindex $x $index]]]
