# ------------------------------------------------------------------------------
# blocker.tcl   Desense of the wanted tone under the blocker
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

proc Fail {message} {
    puts stderr "blocker: $message"
    exit 1
}

set folder $env(SIGNOFF_DIR)

# bench timing and levels, as in blocker.sp
set wanted_hz   900e6
set blocker_hz  1.7e9
set wanted_dbm  -60.0
set blocker_dbm -15.0
set t0 50e-9
set t1 80e-9

if {[catch {hfmeas::raw::plot [hfmeas::raw::read [file join $folder blocker.raw]] *} run]} {
    Fail $run
}
set time [hfmeas::raw::scale $run]
if {abs([lindex $time end] - $t1) > 1e-12} {
    Fail "run ends at [lindex $time end] s, not at $t1 s"
}
set t1 [lindex $time end]
foreach name {srca srcb srcc wa rfouta rfoutb rfoutc} {
    if {[catch {hfmeas::raw::vector $run v($name)} vector]} {
        Fail $vector
    }
    set $name $vector
}

# ------------------------------------------------------------------------------
# Source levels
# ------------------------------------------------------------------------------

# The EMF of each tone, read back from the run, must give the levels named above.
set wanted_emf  [hfmeas::cabs [hfmeas::fourier $time $srcc $wanted_hz $t0 $t1]]
set blocker_emf [hfmeas::cabs [hfmeas::fourier $time $srcb $blocker_hz $t0 $t1]]
foreach {what emf level} [list wanted $wanted_emf $wanted_dbm blocker $blocker_emf $blocker_dbm] {
    set available [hfmeas::available_dbm $emf]
    if {abs($available - $level) > 0.01} {
        Fail "$what tone is $available dBm available, not $level dBm"
    }
}

# ------------------------------------------------------------------------------
# Desense
# ------------------------------------------------------------------------------

set difference [lmap a $rfouta b $rfoutb {expr {$a - $b}}]
set with    [hfmeas::cabs [hfmeas::fourier $time $difference $wanted_hz $t0 $t1]]
set without [hfmeas::cabs [hfmeas::fourier $time $rfoutc $wanted_hz $t0 $t1]]
if {$with <= 0.0 || $without <= 0.0} {
    Fail "no wanted tone at rfout ($with V with the blocker, $without V without)"
}

set window_a {}
foreach t $time value $rfouta {
    if {$t >= $t0} {
        lappend window_a $value
    }
}
hfmeas::emit blocker_desense_db [expr {20.0 * log10($without / $with)}]
hfmeas::emit wanted_gain_db [expr {20.0 * log10($without / ($wanted_emf / 2.0))}]
hfmeas::emit rfout_least_v [tcl::mathfunc::min {*}$window_a]
hfmeas::emit rfout_peak_v [tcl::mathfunc::max {*}$window_a]
