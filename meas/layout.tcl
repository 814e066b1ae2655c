# ------------------------------------------------------------------------------
# layout.tcl   Figures printed by the layout scripts
# ------------------------------------------------------------------------------

namespace eval hfmeas::layout {}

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
proc hfmeas::layout::gate_ohm {fingers width length ends sheet contact} {
    foreach {value what} [list $fingers "finger count" $width "finger width" $length "gate length" \
            $sheet "poly sheet resistance" $contact "contact resistance"] {
        if {![hfmeas::is_finite $value] || $value <= 0} {
            error "gate_ohm: $what '$value' is not a positive number"
        }
    }
    set squares [expr {double($width) / $length}]
    switch -- $ends {
        2 {set finger [expr {$sheet * $squares / 12.0 + $contact / 2.0}]}
        1 {set finger [expr {$sheet * $squares / 3.0 + $contact}]}
        default {error "gate_ohm: contacted ends '$ends' must be 1 or 2"}
    }
    return [expr {$finger / $fingers}]
}

# ------------------------------------------------------------------------------
# Gate poly at the corner
# ------------------------------------------------------------------------------

# Deck lines that read the kit's gate poly sheet resistance (ohm a square) and
# poly contact resistance (ohm a contact) at the run's corner and temperature,
# from the kit's own parameters and temperature coefficients, as two resistors
# across 1 V. The contact's coefficients are referred to 30 C, as in the kit's
# contact model.
proc hfmeas::layout::poly_lines {} {
    return [join {
        ".model gate_contact r tc1={tc1rcgp} tc2={tc2rcgp} tnom=30"
        "Vsheet   sheet 0 1"
        "Rsheet   sheet 0 r={sw_rp1} tc1={tc1rsgpu} tc2={tc2rsgpu}"
        "Vcontact contact 0 1"
        "Rcontact contact 0 gate_contact r={sw_rcp1}"
    } \n]
}

# Control lines that write the two values into FILE after an operating point
proc hfmeas::layout::poly_writes {file} {
    return [list \
        "let poly_sheet = 1 / abs(i(Vsheet))" \
        "let poly_contact = 1 / abs(i(Vcontact))" \
        "write $file poly_sheet poly_contact"]
}

# Sheet and contact resistance, in that order, from the file that
# poly_writes made
proc hfmeas::layout::poly_read {path} {
    if {![file isfile $path]} {
        error "poly_read: no file $path"
    }
    set plot [hfmeas::raw::plot [hfmeas::raw::read $path] *]
    set values {}
    foreach name {poly_sheet poly_contact} {
        set value [lindex [hfmeas::raw::vector $plot $name] 0]
        if {![hfmeas::is_finite $value] || $value <= 0} {
            error "poly_read: $name is '$value' in $path"
        }
        lappend values $value
    }
    return $values
}
