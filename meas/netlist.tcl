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
# Transistors of one subcircuit
# ------------------------------------------------------------------------------

# Each transistor as {name nets {d g s b} params dict}, from a flat subcircuit.
proc hfmeas::netlist::transistors {path subckt} {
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
        set params [dict create]
        foreach token [lrange $tokens [expr {$model + 1}] end] {
            lassign [split $token =] key value
            dict set params [string tolower $key] $value
        }
        lappend found [dict create name [lindex $tokens 0] nets $nets params $params where $where]
    }
    if {!$seen} {
        error "netlist $path: no subcircuit '$subckt'"
    }
    if {$inside} {
        error "netlist $path: subcircuit '$subckt' has no .ends"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Device lookup
# ------------------------------------------------------------------------------

# Normalised pins, each pin checked and its net in lower case
proc hfmeas::netlist::Wanted {pins} {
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
    return $wanted
}

# Extraction writes a MOSFET's two diffusions in either order, so d and s are
# matched as an unordered pair: the nets asked for on them must all be found
# among the device's two diffusions.
proc hfmeas::netlist::Matches {nets wanted} {
    lassign $nets drain gate source body
    set diffusions [list $drain $source]
    foreach pin {d s} {
        if {![dict exists $wanted $pin]} {
            continue
        }
        set index [lsearch -exact $diffusions [dict get $wanted $pin]]
        if {$index < 0} {
            return 0
        }
        set diffusions [lreplace $diffusions $index $index]
    }
    if {[dict exists $wanted g] && [dict get $wanted g] ne $gate} {
        return 0
    }
    if {[dict exists $wanted b] && [dict get $wanted b] ne $body} {
        return 0
    }
    return 1
}

# Returns the MOS instances of a flat subcircuit whose pins sit on the given
# nets, for example {d y g x s vss}.
proc hfmeas::netlist::devices {path subckt pins} {
    set wanted [Wanted $pins]
    set found {}
    foreach transistor [transistors $path $subckt] {
        if {[Matches [dict get $transistor nets] $wanted]} {
            lappend found [dict get $transistor name]
        }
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

# ------------------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------------------

# A SPICE length in um, from metres (6e-06), a scaled suffix (6u) or plain um
# (6, as the kit's subcircuits take it).
proc hfmeas::netlist::Microns {value where} {
    set suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $value -> number suffix]
            && [string is double -strict $number]} {
        if {$suffix ne ""} {
            return [expr {$number * [dict get $suffixes [string tolower $suffix]] * 1e6}]
        }
        if {$number < 1e-3} {
            return [expr {$number * 1e6}]
        }
        return [expr {double($number)}]
    }
    error "$where: width '$value' is not a length"
}

# Total drawn width in um of the devices that match, each w times its m.
proc hfmeas::netlist::width {path subckt pins} {
    set wanted [Wanted $pins]
    set total 0.0
    foreach transistor [transistors $path $subckt] {
        if {![Matches [dict get $transistor nets] $wanted]} {
            continue
        }
        set params [dict get $transistor params]
        set where  [dict get $transistor where]
        if {![dict exists $params w]} {
            error "$where: [dict get $transistor name] has no w"
        }
        set count 1.0
        if {[dict exists $params m]} {
            set count [dict get $params m]
            if {![string is double -strict $count] || $count <= 0} {
                error "$where: [dict get $transistor name] has m=$count"
            }
        }
        set total [expr {$total + $count * [Microns [dict get $params w] $where]}]
    }
    return $total
}

# Devices found in a netlist, failing unless their total width is that of the
# same lookup in the schematic within the tolerance. A finger lost by the
# lookup, or one too many, shows here. A flat netlist is looked up under its
# own cell and nets and set against the block that the schematic draws.
proc hfmeas::netlist::checked {path schematic subckt pins {tolerance 0.01} {schematic_subckt ""} {schematic_pins ""}} {
    if {$schematic_subckt eq ""} {
        set schematic_subckt $subckt
    }
    if {$schematic_pins eq ""} {
        set schematic_pins $pins
    }
    set names [devices $path $subckt $pins]
    set found [width $path $subckt $pins]
    set drawn [width $schematic $schematic_subckt $schematic_pins]
    if {$drawn <= 0.0} {
        error "netlist $schematic: no device of '$schematic_subckt' matches $schematic_pins"
    }
    if {abs($found - $drawn) > $tolerance * $drawn} {
        error [format "netlist %s: devices of '%s' on %s add up to %.4g um, against %.4g um in the schematic" \
            $path $subckt $pins $found $drawn]
    }
    return $names
}
