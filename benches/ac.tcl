# ------------------------------------------------------------------------------
# ac.tcl   Gain, S11 and Rollett K from the ac bench
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

set folder $env(SIGNOFF_DIR)

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

# The S-parameter copies must sit at the shipped operating point, or K is
# taken on another circuit.
set op [hfmeas::raw::plot [hfmeas::raw::read [file join $folder ac_op.raw]] *]
set rfout  [lindex [hfmeas::raw::vector $op v(rfout)] 0]
set rfouta [lindex [hfmeas::raw::vector $op v(rfouta)] 0]
set rfoutb [lindex [hfmeas::raw::vector $op v(rfoutb)] 0]
foreach copy [list $rfouta $rfoutb] {
    if {abs($copy - $rfout) > 0.01} {
        puts stderr "ac: two-port copy sits at rfout = $copy V against $rfout V"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Gain and match over the band
# ------------------------------------------------------------------------------

set plots [hfmeas::raw::read [file join $folder ac_band.raw]]
set band [hfmeas::raw::plot $plots *]
set frequency [hfmeas::raw::scale $band]
set source [hfmeas::raw::vector $band v(src)]
set port   [hfmeas::raw::vector $band v(rfin)]
set output [hfmeas::raw::vector $band v(rfout)]

set s11 {}
foreach f $frequency vs $source vp $port {
    lappend s11 [hfmeas::s11_from_port $vp $vs]
}
set s11_db {}
foreach s $s11 { lappend s11_db [hfmeas::db20 [hfmeas::cabs $s]] }

set index 0
foreach f $frequency {
    if {abs([lindex $f 0] - 900e6) < 1.0} break
    incr index
}
if {$index >= [llength $frequency]} {
    puts stderr "ac: no 900 MHz point in the band sweep"
    exit 1
}
set gain [hfmeas::cdiv [lindex $output $index] [lindex $port $index]]

hfmeas::emit gain_900_db [hfmeas::db20 [hfmeas::cabs $gain]]
hfmeas::emit s11_max_db  [lindex [hfmeas::worst max $s11_db] 0]
hfmeas::emit op_rfout_v  $rfout

# ------------------------------------------------------------------------------
# Rollett K, 10 MHz to 10 GHz
# ------------------------------------------------------------------------------

# Copy a: driven at port 1, port 2 terminated. Copy b: the reverse.
set wide [hfmeas::raw::plot [hfmeas::raw::read [file join $folder ac_sp.raw]] *]
set k {}
foreach ea [hfmeas::raw::vector $wide v(srca)] v1a [hfmeas::raw::vector $wide v(rfina)] \
        v2a [hfmeas::raw::vector $wide v(porta)] eb [hfmeas::raw::vector $wide v(srcb)] \
        v1b [hfmeas::raw::vector $wide v(rfinb)] v2b [hfmeas::raw::vector $wide v(portb)] {
    lappend k [hfmeas::rollett_k_copies $ea $v1a $v2a $eb $v1b $v2b]
}
hfmeas::emit k_min [lindex [hfmeas::worst min $k] 0]
