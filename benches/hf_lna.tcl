# ------------------------------------------------------------------------------
# hf_lna.tcl   Peak of the supply impedance from the macro bench
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

# The amplifier draws 8.6 mA at ss_cold on the schematic. Below 5 mA its bias
# has not started, and the impedance would be that of a dead circuit.
set least_ma 5.0

proc fail {message} {
    puts stderr "hf_lna: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}

try {
    set folder $env(SIGNOFF_DIR)

    # operating point
    set op [hfmeas::raw::plot [hfmeas::raw::read [file join $folder hf_lna_op.raw]] *]
    set supply_ma [expr {-1000.0 * [lindex [hfmeas::raw::vector $op i(vsupply)] 0]}]
    if {$supply_ma < $least_ma} {
        error [format "the amplifier draws %.3g mA, so its bias has not started" $supply_ma]
    }

    # impedance from 1 A between vss and vdd
    set sweep [hfmeas::raw::plot [hfmeas::raw::read [file join $folder hf_lna_z.raw]] *]
    set frequency [lmap point [hfmeas::raw::scale $sweep] {lindex $point 0}]
    set impedance [lmap high [hfmeas::raw::vector $sweep v(vdd)] low [hfmeas::raw::vector $sweep v(vss)] {
        hfmeas::cabs [hfmeas::csub $high $low]
    }]
    lassign [hfmeas::worst max $impedance] peak index
    set plateau [lindex $impedance end]
    if {$plateau <= 0.0} {
        error "the impedance at [lindex $frequency end] Hz is $plateau ohm"
    }
} on error message {
    fail $message
}

# Above the bonds' corner the damping resistance holds |Z| flat, so a peak is
# read against the value at the top of the sweep.
hfmeas::emit z_peak_ohm    $peak
hfmeas::emit z_peak_mhz    [expr {[lindex $frequency $index] / 1e6}]
hfmeas::emit z_plateau_ohm $plateau
hfmeas::emit z_rise_db     [hfmeas::db20 [expr {$peak / $plateau}]]
