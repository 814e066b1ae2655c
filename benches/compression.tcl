# ------------------------------------------------------------------------------
# compression.tcl   Input 1 dB compression point at 900 MHz
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

proc fail {message} {
    puts stderr "compression: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set path [file join $env(SIGNOFF_DIR) compression.raw]

# bench timing and tone, as in compression.sp
set stop      80e-9
set window    20e-9
set frequency 900e6

# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

set runs [hfmeas::raw::plots [hfmeas::raw::read $path] "Transient*"]
if {[llength $runs] < 3} {
    fail "$path holds [llength $runs] levels, fewer than 3"
}

set emfs         {}
set fundamentals {}
set levels       {}
foreach run $runs {
    set time   [hfmeas::raw::scale $run]
    set source [hfmeas::raw::vector $run v(src)]
    set output [hfmeas::raw::vector $run v(rfout)]
    set t1 [lindex $time end]
    if {abs($t1 - $stop) > 1e-12} {
        fail "a level in $path ends at $t1 s, not at $stop s"
    }
    set t0 [expr {$t1 - $window}]

    set emf         [hfmeas::cabs [hfmeas::fourier $time $source $frequency $t0 $t1]]
    set fundamental [hfmeas::cabs [hfmeas::fourier $time $output $frequency $t0 $t1]]
    set lowest [tcl::mathfunc::min {*}[lmap instant $time value $output {
        if {$instant < $t0} continue
        set value
    }]]
    lappend emfs $emf
    lappend fundamentals $fundamental
    lappend levels [list [hfmeas::available_dbm $emf] [hfmeas::db20 [expr {$fundamental / $emf}]] $lowest]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set p1db [hfmeas::p1db_dbm $emfs $fundamentals]

# headroom at the highest level under the compression point
set headroom ""
foreach level [lsort -real -index 0 $levels] {
    lassign $level pin gain lowest
    if {$pin <= $p1db} {
        set headroom $lowest
    }
}
if {$headroom eq ""} {
    fail "no level lies under the compression point $p1db dBm"
}

hfmeas::emit p1db_dbm    $p1db
hfmeas::emit min_rfout_v $headroom

# Gain is taken from the source EMF to the output, so it reads 6 dB under the
# port voltage gain of the tone bench when the input is matched.
foreach level $levels {
    lassign $level pin gain
    set rounded [expr {round($pin)}]
    if {abs($pin - $rounded) > 0.01} {
        fail "level $pin dBm is not a whole dBm"
    }
    hfmeas::emit [format "gain_%s%d_db" [expr {$rounded < 0 ? "m" : "p"}] [expr {abs($rounded)}]] $gain
}
