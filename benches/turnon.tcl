# ------------------------------------------------------------------------------
# turnon.tcl   Turn-on time and gain after en rises
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

set folder $env(SIGNOFF_DIR)

# bench timing, as in turnon.sp
set edge      0.2e-6
set tone      [expr {$edge + 3e-6}]
set stop      [expr {$tone + 40e-9}]
set frequency 900e6
set periods   27

# Settled means the supply current within 1% and every level within 10 mV of
# the copy started from the operating point.
set current_tolerance 0.01
set level_tolerance   0.01
set levels {x y z vddb vbp vbb vb4 vbn xmatch.gp xcancel.gb xcancel.g3 xoutbuf.g4 xoutbuf.g5}

proc fail {message} {
    puts stderr "turnon: $message"
    exit 1
}

# An extracted macro names an inner net of a block xblock_net.
proc level {plot copy net} {
    foreach vector [list "v(x$copy.$net)" "v(x$copy.[string map {. _} $net])"] {
        if {[dict exists [dict get $plot data] $vector]} {
            return [dict get $plot data $vector]
        }
    }
    return [hfmeas::raw::vector $plot "v(x$copy.$net)"]
}

if {[catch {hfmeas::raw::plot [hfmeas::raw::read [file join $folder turnon.raw]] "Transient*"} run]} {
    fail $run
}
set times [hfmeas::raw::scale $run]
if {abs([lindex $times end] - $stop) > 1e-12} {
    fail "run ends at [lindex $times end] s, not at $stop s"
}

# ------------------------------------------------------------------------------
# Settling before the tone
# ------------------------------------------------------------------------------

# Each trace of copy c, up to the start of its tone, against the value of
# copy b at the operating point. The last time a trace lies outside its band
# ends the turn-on.
try {
    set traces [list [list [hfmeas::raw::vector $run i(Vmc)] [lindex [hfmeas::raw::vector $run i(Vmb)] 0] current]]
    lappend traces [list [hfmeas::raw::vector $run v(rfoutc)] [lindex [hfmeas::raw::vector $run v(rfoutb)] 0] level]
    foreach net $levels {
        lappend traces [list [level $run c $net] [lindex [level $run b $net] 0] level]
    }
} on error message {
    fail $message
}

# A trace still outside its band when the tone starts has not settled in the
# window, and the figure is then the whole run after the edge.
set last $edge
foreach trace $traces {
    lassign $trace values settled kind
    if {$kind eq "current"} {
        set band [expr {$current_tolerance * abs($settled)}]
    } else {
        set band $level_tolerance
    }
    set outside 0
    foreach time $times value $values {
        if {$time > $tone} {
            break
        }
        set outside [expr {abs($value - $settled) > $band}]
        if {$outside && $time > $last} {
            set last $time
        }
    }
    if {$outside} {
        set last $stop
    }
}
hfmeas::emit turnon_us [expr {1e6 * ($last - $edge)}]

# ------------------------------------------------------------------------------
# Tone gain after turn-on
# ------------------------------------------------------------------------------

set t1 $stop
set t0 [expr {$t1 - $periods / $frequency}]
set gains {}
foreach copy {b c} {
    set in  [hfmeas::fourier $times [hfmeas::raw::vector $run v(rfin$copy)] $frequency $t0 $t1]
    set out [hfmeas::fourier $times [hfmeas::raw::vector $run v(rfout$copy)] $frequency $t0 $t1]
    lappend gains [hfmeas::db20 [hfmeas::cabs [hfmeas::cdiv $out $in]]]
}
lassign $gains from_op after_edge
hfmeas::emit turnon_gain_db       $after_edge
hfmeas::emit turnon_gain_error_db [expr {abs($after_edge - $from_op)}]
