# ------------------------------------------------------------------------------
# netlist.tcl   Transistor lookup by nets in a flat netlist
# ------------------------------------------------------------------------------

namespace eval hfmeas::netlist {
    variable pin_order {d g s b}
}

# ------------------------------------------------------------------------------
# Logical lines, each {number text}
# ------------------------------------------------------------------------------

proc hfmeas::netlist::lines {path} {
    if {![file isfile $path]} {
        error "netlist $path: no such file"
    }
    set channel [open $path r]
    try {
        set text [::read $channel]
    } finally {
        close $channel
    }

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist $path line $number: continuation with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Device lookup
# ------------------------------------------------------------------------------

# Returns the MOS instances of a flat subcircuit whose pins sit on the given
# nets, for example {d y g x s vss}. Pins are d g s b in that order.
proc hfmeas::netlist::devices {path subckt pins} {
    variable pin_order
    if {[catch {dict size $pins} size] || $size == 0} {
        error "netlist: pins '$pins' are not a dict of pin and net"
    }
    set wanted [dict create]
    dict for {pin net} $pins {
        set pin [string tolower $pin]
        if {$pin ni $pin_order} {
            error "netlist: pin '$pin' is not one of $pin_order"
        }
        if {$net eq ""} {
            error "netlist: pin '$pin' has an empty net"
        }
        dict set wanted $pin [string tolower $net]
    }

    set inside  0
    set seen    0
    set found   {}
    foreach entry [lines $path] {
        lassign $entry number line
        set line   [regsub -all {\s*=\s*} $line =]
        set tokens [regexp -all -inline {\S+} $line]
        set first  [string tolower [lindex $tokens 0]]
        set where  "netlist $path line $number"

        if {$first eq ".subckt"} {
            if {$inside} {
                error "$where: subcircuit '$subckt' is not flat"
            }
            if {[string equal -nocase [lindex $tokens 1] $subckt]} {
                set inside 1
                set seen   1
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] ni {x m}} {
            continue
        }

        # the model is the last token before the parameters
        set model [lsearch -glob $tokens *=*]
        if {$model < 0} {
            set model [llength $tokens]
        }
        incr model -1
        set modelName [string tolower [lindex $tokens $model]]
        if {![string match *nfet* $modelName] && ![string match *pfet* $modelName]} {
            continue
        }
        set nets [lmap net [lrange $tokens 1 [expr {$model - 1}]] {string tolower $net}]
        if {[llength $nets] != 4} {
            error "$where: [lindex $tokens 0] has [llength $nets] nets, expected d g s b"
        }

        set match 1
        dict for {pin net} $wanted {
            if {[lindex $nets [lsearch -exact $pin_order $pin]] ne $net} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend found [lindex $tokens 0]
        }
    }
    if {!$seen} {
        error "netlist $path: no subcircuit '$subckt'"
    }
    if {$inside} {
        error "netlist $path: subcircuit '$subckt' has no .ends"
    }
    return $found
}

proc hfmeas::netlist::device {path subckt pins} {
    set found [devices $path $subckt $pins]
    if {[llength $found] != 1} {
        error "netlist $path: [llength $found] devices of '$subckt' match $pins, expected exactly one ([join $found {, }])"
    }
    return [lindex $found 0]
}
