# ------------------------------------------------------------------------------
# twotone.tcl   Third-order intercept from the two-tone bench
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

proc fail {message} {
    puts stderr "twotone: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set path [file join $env(SIGNOFF_DIR) twotone.raw]

# bench timing and tones, as in twotone.sp
set stop   200e-9
set window 100e-9
set low    900e6
set high   910e6

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

set run    [hfmeas::raw::plot [hfmeas::raw::read $path] "Transient*"]
set time   [hfmeas::raw::scale $run]
set source [hfmeas::raw::vector $run v(src)]
set output [hfmeas::raw::vector $run v(rfout)]

set t1 [lindex $time end]
if {abs($t1 - $stop) > 1e-12} {
    fail "$path ends at $t1 s, not at $stop s"
}
set t0 [expr {$t1 - $window}]

# ------------------------------------------------------------------------------
# Intercept
# ------------------------------------------------------------------------------

# Each tone's EMF is read back from the source node, so the level is set in
# the deck alone.
set emf1 [hfmeas::cabs [hfmeas::fourier $time $source $low  $t0 $t1]]
set emf2 [hfmeas::cabs [hfmeas::fourier $time $source $high $t0 $t1]]
set result [hfmeas::two_tone $time $output $low $high $t0 $t1 $emf1 $emf2]

set im3_dbc [expr {max(
    [hfmeas::db20 [dict get $result im3_lower]] - [hfmeas::db20 [dict get $result fundamental1]],
    [hfmeas::db20 [dict get $result im3_upper]] - [hfmeas::db20 [dict get $result fundamental2]])}]

# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

set lowest ""
foreach instant $time value $output {
    if {$instant >= $t0 && ($lowest eq "" || $value < $lowest)} {
        set lowest $value
    }
}

# figures
hfmeas::emit iip3_dbm    [dict get $result iip3_dbm]
hfmeas::emit lower_dbm   [dict get $result lower_dbm]
hfmeas::emit upper_dbm   [dict get $result upper_dbm]
hfmeas::emit im3_dbc     $im3_dbc
hfmeas::emit min_rfout_v $lowest
