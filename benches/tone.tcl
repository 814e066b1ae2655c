# ------------------------------------------------------------------------------
# tone.tcl   Quiet output and tone gain from the tone bench
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

set folder $env(SIGNOFF_DIR)

# bench timing, as in tone.sp
set step  2.5e-6
set quiet [expr {$step + 100e-9}]
set tone  [expr {$step + 160e-9}]
set stop  [expr {$tone + 60e-9}]
set frequency 900e6

set run [hfmeas::raw::plot [hfmeas::raw::read [file join $folder tone.raw]] *]
set time   [hfmeas::raw::scale $run]
set port   [hfmeas::raw::vector $run v(rfin)]
set output [hfmeas::raw::vector $run v(rfout)]

# ------------------------------------------------------------------------------
# Quiet window
# ------------------------------------------------------------------------------

hfmeas::emit idle_pp_v [hfmeas::peak_to_peak $time $output $quiet [expr {$quiet + 50e-9}]]

# ------------------------------------------------------------------------------
# Tone gain over the last 36 periods
# ------------------------------------------------------------------------------

set periods 36
set t1 [lindex $time end]
if {abs($t1 - $stop) > 1e-12} {
    puts stderr "tone: run ends at $t1 s, not at $stop s"
    exit 1
}
set t0 [expr {$t1 - $periods / $frequency}]
set in  [hfmeas::fourier $time $port   $frequency $t0 $t1]
set out [hfmeas::fourier $time $output $frequency $t0 $t1]
hfmeas::emit gain_db [hfmeas::db20 [hfmeas::cabs [hfmeas::cdiv $out $in]]]
hfmeas::emit rfout_dc_v [lindex $output end]
