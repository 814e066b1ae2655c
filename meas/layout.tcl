# ------------------------------------------------------------------------------
# layout.tcl   Figures printed by the layout scripts
# ------------------------------------------------------------------------------

namespace eval hfmeas::layout {
    # gate poly sheet and poly contact resistance of the kit's Magic rules
    variable poly_ohm_square 48.2
    variable contact_ohm     152.0
}

# Gate lines of one layout log, as a dict of lower-case device name and
# {fingers width length ends}, widths in um of one finger.
proc hfmeas::layout::gates {path} {
    if {![file isfile $path]} {
        error "layout log $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "gate *" $line]} {
            continue
        }
        set pattern {^gate (\S+) fingers ([0-9]+) width_um (\S+) length_um (\S+) ends ([12])$}
        if {![regexp $pattern [string trim $line] -> name fingers width length ends]
                || ![hfmeas::is_finite $width] || ![hfmeas::is_finite $length]
                || $fingers < 1 || $width <= 0 || $length <= 0} {
            error "layout log $path line $number: unreadable gate line '$line'"
        }
        dict set found [string tolower $name] [list $fingers $width $length $ends]
    }
    return $found
}

# Gate resistance of fingers in parallel, each contacted at one or both ends:
# distributed poly Rsh W / (12 L) and half a contact, or Rsh W / (3 L) and one.
proc hfmeas::layout::gate_ohm {fingers width length ends} {
    variable poly_ohm_square
    variable contact_ohm
    foreach {value what} [list $fingers "finger count" $width "finger width" $length "gate length"] {
        if {![hfmeas::is_finite $value] || $value <= 0} {
            error "gate_ohm: $what '$value' is not a positive number"
        }
    }
    set squares [expr {double($width) / $length}]
    switch -- $ends {
        2 {set finger [expr {$poly_ohm_square * $squares / 12.0 + $contact_ohm / 2.0}]}
        1 {set finger [expr {$poly_ohm_square * $squares / 3.0 + $contact_ohm}]}
        default {error "gate_ohm: contacted ends '$ends' must be 1 or 2"}
    }
    return [expr {$finger / $fingers}]
}
