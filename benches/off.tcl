# ------------------------------------------------------------------------------
# off.tcl   Supply current and isolation from the off bench
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

set folder $env(SIGNOFF_DIR)
set window 0.5e-3

proc fail {message} {
    puts stderr "off: $message"
    exit 1
}

foreach variable {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($variable)]} {
        fail "$variable is not set"
    }
}

try {
    set vdd [hfmeas::Number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set run [hfmeas::raw::plot [hfmeas::raw::read [file join $folder off_tran.raw]] "Transient*"]
    set times [hfmeas::raw::scale $run]
    set supply [hfmeas::late_mean $times [hfmeas::raw::vector $run v(vdd)] $window]
    if {abs($supply - $vdd) > 0.01 * $vdd} {
        fail "supply at the end is $supply V, not the corner's $vdd V"
    }
    set current [expr {-[hfmeas::late_mean $times [hfmeas::raw::vector $run i(Vsupply)] $window]}]
    set output  [hfmeas::late_mean $times [hfmeas::raw::vector $run v(rfout)] $window]

    set spot [hfmeas::raw::plot [hfmeas::raw::read [file join $folder off_ac.raw]] *]
    set port [lindex [hfmeas::raw::vector $spot v(rfin)] 0]
    set out  [lindex [hfmeas::raw::vector $spot v(rfout)] 0]
    set gain [hfmeas::db20 [hfmeas::cabs [hfmeas::cdiv $out $port]]]
} on error message {
    fail $message
}

hfmeas::emit off_current_ua [expr {1e6 * $current}]
hfmeas::emit off_rfout_v    $output
hfmeas::emit off_gain_db    $gain
