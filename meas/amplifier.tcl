# ------------------------------------------------------------------------------
# amplifier.tcl   Amplifier devices and their operating point
# ------------------------------------------------------------------------------

namespace eval hfmeas::amplifier {
    # hf_lna as placed in the testbench, both returns on ground
    variable top       hf_lna
    variable instance  xdut
    variable placement {rfin rfout en vdd 0 0}
    variable blocks    {hf_match hf_cancel hf_outbuf hf_bias}

    # Extraction renames devices, so every device is found by the nets of its
    # pins, given as the block's own nets. M3 and the bleed both sit between a
    # supply and z, and their bodies tell them apart.
    variable classes {
        m1     hf_match   {d y g x s vss}
        mp     hf_match   {d y s vdd}
        m2     hf_cancel  {d z g x s vss}
        m3     hf_cancel  {d vdd s z b z}
        bleed  hf_cancel  {d z b vdd}
        m4     hf_outbuf  {d vdd s rfout}
        m5     hf_outbuf  {d rfout s vss}
    }

    variable pin_order      {d g s b}
    variable vectors_a_file 100
}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

# Ports and elements of one subcircuit, each element {name model nets params}
proc hfmeas::amplifier::subcircuit {path subckt} {
    set lines [lmap entry [hfmeas::netlist::lines $path] {lindex $entry 1}]

    set inside   0
    set ports    {}
    set elements {}
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set first  [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $tokens 1] $subckt]} {
            set inside 1
            set ports [lmap net [lrange $tokens 2 end] {
                if {[string match *=* $net]} break
                string tolower $net
            }]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            return [dict create ports $ports elements $elements]
        }
        set kind [string index $first 0]
        if {$kind in {x m}} {
            set end [lsearch -glob $tokens *=*]
            if {$end < 0} {
                set end [llength $tokens]
            }
            set model  [lindex $tokens [expr {$end - 1}]]
            set nets   [lrange $tokens 1 [expr {$end - 2}]]
            set params [lrange $tokens $end end]
        } elseif {$kind in {r c}} {
            set model  ""
            set nets   [lrange $tokens 1 2]
            set params [lrange $tokens 3 end]
        } else {
            continue
        }
        lappend elements [dict create name $first model [string tolower $model] \
            nets [lmap net $nets {string tolower $net}] params [join $params " "]]
    }
    error "$path: no subcircuit '$subckt' with its .ends"
}

proc hfmeas::amplifier::Element {cell name} {
    foreach element [dict get $cell elements] {
        if {[dict get $element name] eq [string tolower $name]} {
            return $element
        }
    }
    error "no element '$name'"
}

# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

# The netlist holds either the blocks, under the top level of TOP_PATH, or
# the macro hf_lna extracted flat, where an inner net n of block instance
# xblock is named xblock_n.
proc hfmeas::amplifier::read {netlist top_path schematic_dir} {
    variable top
    variable instance
    variable placement
    variable blocks
    variable classes

    # hierarchy
    set lna [subcircuit $top_path $top]
    if {[llength [dict get $lna ports]] != [llength $placement]} {
        error "$top has ports [dict get $lna ports], expected [llength $placement]"
    }
    set amplifier [dict create nets {} cells {} blocks {} classes {} devices {} feedback {} flat 0]
    foreach port [dict get $lna ports] net $placement {
        dict set amplifier nets $port $net
    }
    if {![catch {subcircuit $netlist $top} flat] && ![Placed $flat $blocks]} {
        dict set amplifier flat 1
        dict set flat instance ""
        dict set flat parent_nets [dict get $flat ports]
        if {[dict get $flat ports] ne [dict get $lna ports]} {
            error "$netlist: $top has ports [dict get $flat ports], against [dict get $lna ports] in the schematic"
        }
        dict set amplifier cells $top $flat
    }

    foreach block $blocks {
        set found {}
        foreach element [dict get $lna elements] {
            if {[dict get $element model] eq $block} {
                lappend found $element
            }
        }
        if {[llength $found] != 1} {
            error "$top holds [llength $found] instances of $block, expected one"
        }
        set schematic [subcircuit [file join $schematic_dir $block.spice] $block]
        set place [dict create ports [dict get $schematic ports] \
            instance [dict get [lindex $found 0] name] parent_nets [dict get [lindex $found 0] nets]]
        if {[llength [dict get $place parent_nets]] != [llength [dict get $place ports]]} {
            error "instance of $block does not match its port list"
        }
        dict set amplifier blocks $block $place
        if {![dict get $amplifier flat]} {
            set cell [subcircuit $netlist $block]
            if {[dict get $cell ports] ne [dict get $place ports]} {
                error "$netlist: $block has ports [dict get $cell ports], against [dict get $place ports] in the schematic"
            }
            dict set amplifier cells $block [dict merge $cell $place]
        }
    }

    # devices by their nets
    foreach {class block pins} $classes {
        dict set amplifier classes $class [dict create block $block pins $pins]
        set schematic [file join $schematic_dir $block.spice]
        set cell_name [expr {[dict get $amplifier flat] ? $top : $block}]
        set wanted [dict map {pin net} $pins {Local $amplifier $block $net}]
        if {[catch {hfmeas::netlist::checked $netlist $schematic $cell_name $wanted 0.01 $block $pins} names]} {
            error "$class: $names"
        }
        if {[llength $names] == 0} {
            error "$class: no device of $block has the nets $pins"
        }
        set cell [dict get $amplifier cells $cell_name]
        set index 0
        foreach name $names {
            set element [Element $cell $name]
            set nets [dict get $element nets]
            if {[llength $nets] != 4} {
                error "$class: $name has [llength $nets] nets"
            }
            set model [dict get $element model]
            set path [path $amplifier $cell_name [dict get $element name]]
            if {[string index [dict get $element name] 0] eq "x"} {
                append path ".m$model"
            }
            # Extraction writes the diffusions in either order, so each device
            # is turned to put its class's drain net first.
            if {[lindex $nets 0] ne [dict get $wanted d]} {
                set nets [lreplace $nets 0 2 [lindex $nets 2] [lindex $nets 1] [lindex $nets 0]]
            }
            dict set amplifier devices ${class}_$index [dict create \
                class  $class \
                block  $block \
                path   $path \
                model  $model \
                params [dict get $element params] \
                nodes  [lmap net $nets {node $amplifier $cell_name $net}]]
            incr index
        }
    }

    dict set amplifier feedback [Feedback $amplifier]
    return $amplifier
}

# Whether a cell places any of the blocks, as a top level does and the flat
# macro doesn't
proc hfmeas::amplifier::Placed {cell blocks} {
    foreach element [dict get $cell elements] {
        if {[dict get $element model] in $blocks} {
            return 1
        }
    }
    return 0
}

# Name that a net of a block carries in the netlist read: its own inside a
# block's subcircuit, the top level's for a port of the flat macro, and
# xblock_n for an inner net of the flat macro.
proc hfmeas::amplifier::Local {amplifier block net} {
    set net [string tolower $net]
    if {![dict get $amplifier flat]} {
        return $net
    }
    set place [dict get $amplifier blocks $block]
    set index [lsearch -exact [dict get $place ports] $net]
    if {$index >= 0} {
        return [lindex [dict get $place parent_nets] $index]
    }
    return "[dict get $place instance]_$net"
}

# ngspice path of an element of a cell of the netlist read
proc hfmeas::amplifier::path {amplifier cell_name name} {
    variable instance
    set name [string tolower $name]
    if {![dict exists $amplifier cells $cell_name]} {
        error "amplifier: no cell '$cell_name' in the netlist"
    }
    set inside [dict get $amplifier cells $cell_name instance]
    if {$inside eq ""} {
        return "$instance.$name"
    }
    return "$instance.$inside.$name"
}

# The kit's res_high_po is a head and a body resistor in series, so both are
# read. Every resistor between x and y is taken in parallel.
proc hfmeas::amplifier::Feedback {amplifier} {
    variable top
    set cell_name [expr {[dict get $amplifier flat] ? $top : "hf_match"}]
    set cell [dict get $amplifier cells $cell_name]
    set ends [lsort [list [Local $amplifier hf_match x] [Local $amplifier hf_match y]]]
    set feedback {}
    foreach element [dict get $cell elements] {
        set nets [lrange [dict get $element nets] 0 1]
        if {[lsort $nets] ne $ends} {
            continue
        }
        set name  [dict get $element name]
        set model [dict get $element model]
        set path  [path $amplifier $cell_name $name]
        if {[string match r* $name]} {
            lappend feedback [list "@r.$path\[resistance\]"]
        } elseif {[regexp {res_high_po_[0-9]p[0-9]+$} $model]} {
            # the kit's fixed-width cells wrap the resistor once more
            lappend feedback [list "@r.$path.x0.rhead\[resistance\]" "@r.$path.x0.rbody\[resistance\]"]
        } elseif {[string match *res_high_po* $model]} {
            lappend feedback [list "@r.$path.rhead\[resistance\]" "@r.$path.rbody\[resistance\]"]
        } elseif {[string match *res* $model]} {
            error "feedback resistor $name: no rule to read the resistance of $model"
        }
    }
    if {[llength $feedback] == 0} {
        error "no resistor between x and y in hf_match"
    }
    return $feedback
}

# ------------------------------------------------------------------------------
# Nodes and devices
# ------------------------------------------------------------------------------

# ngspice node of a net seen inside a block, or inside the flat macro
proc hfmeas::amplifier::node {amplifier block net} {
    variable instance
    variable top
    set net [string tolower $net]
    if {[dict get $amplifier flat] && $block ne $top} {
        if {![dict exists $amplifier blocks $block]} {
            error "amplifier: no block '$block'"
        }
        set net   [Local $amplifier $block $net]
        set block $top
    }
    if {![dict exists $amplifier cells $block]} {
        error "amplifier: no block '$block'"
    }
    set cell  [dict get $amplifier cells $block]
    set index [lsearch -exact [dict get $cell ports] $net]
    if {$index < 0} {
        return [path $amplifier $block $net]
    }
    set parent [lindex [dict get $cell parent_nets] $index]
    if {[dict exists $amplifier nets $parent]} {
        return [dict get $amplifier nets $parent]
    }
    return "$instance.$parent"
}

proc hfmeas::amplifier::voltage {node} {
    if {$node eq "0"} {
        return 0
    }
    return "v($node)"
}

# Total drawn width in um of a class's devices in the netlist read
proc hfmeas::amplifier::width {amplifier netlist class} {
    variable top
    if {![dict exists $amplifier classes $class]} {
        error "amplifier: no class '$class'"
    }
    set block [dict get $amplifier classes $class block]
    set cell_name [expr {[dict get $amplifier flat] ? $top : $block}]
    set wanted [dict map {pin net} [dict get $amplifier classes $class pins] {Local $amplifier $block $net}]
    return [hfmeas::netlist::width $netlist $cell_name $wanted]
}

proc hfmeas::amplifier::members {amplifier class} {
    set found [dict keys [dict filter [dict get $amplifier devices] script {key device} {
        expr {[dict get $device class] eq $class}
    }]]
    if {[llength $found] == 0} {
        error "amplifier: no device of class '$class'"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

# ngspice drops a control line of some 16,000 characters without a word, so
# long lists of vectors are written 100 to a raw file.
proc hfmeas::amplifier::writes {stem names} {
    variable vectors_a_file
    set lines {}
    set index 0
    for {set first 0} {$first < [llength $names]} {incr first $vectors_a_file} {
        set last [expr {$first + $vectors_a_file - 1}]
        lappend lines "write ${stem}_$index.raw [join [lrange $names $first $last]]"
        incr index
    }
    return $lines
}

# Control lines after op that save every quantity and pin voltage of every
# device and each feedback resistor (rf_INDEX), as {lines names}.
proc hfmeas::amplifier::op_control {amplifier stem quantities} {
    variable pin_order
    foreach quantity $quantities {
        if {![regexp {^[a-z][a-z0-9_]*$} $quantity]} {
            error "op_control: '$quantity' is not a device quantity"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $stem]} {
        error "op_control: '$stem' is not a file stem"
    }

    set lines {}
    set names {}
    dict for {key device} [dict get $amplifier devices] {
        foreach quantity $quantities {
            lappend lines "let ${key}_$quantity = @m.[dict get $device path]\[$quantity\]"
            lappend names ${key}_$quantity
        }
        foreach pin $pin_order node [dict get $device nodes] {
            if {$node ne "0"} {
                lappend lines "let ${key}_v$pin = [voltage $node]"
                lappend names ${key}_v$pin
            }
        }
    }
    set index 0
    foreach part [dict get $amplifier feedback] {
        lappend lines "let rf_$index = [join $part { + }]"
        lappend names rf_$index
        incr index
    }
    lappend lines {*}[writes $stem $names]
    return [list $lines $names]
}

# Values of the files that writes made, as one dict of name and value. A saved
# node voltage keeps its type, and ngspice names it v(NAME) on write.
proc hfmeas::amplifier::op_read {folder stem names} {
    variable vectors_a_file
    if {[llength $names] == 0} {
        error "op_read: no vectors asked for from $stem"
    }
    set values [dict create]
    set index 0
    for {set first 0} {$first < [llength $names]} {incr first $vectors_a_file} {
        set path [file join $folder ${stem}_$index.raw]
        incr index
        if {![file isfile $path]} {
            error "op_read: no file $path"
        }
        if {[catch {hfmeas::raw::plot [hfmeas::raw::read $path] *} plot]} {
            error "op_read: $plot"
        }
        if {[dict get $plot points] != 1} {
            error "op_read: $path holds [dict get $plot points] points, expected one operating point"
        }
        set data [dict get $plot data]
        set last [expr {$first + $vectors_a_file - 1}]
        foreach name [lrange $names $first $last] {
            set found 0
            foreach candidate [list $name "v($name)"] {
                if {![catch {hfmeas::raw::vector $plot $candidate} column]} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                error "op_read: vector $name missing from $path"
            }
            set value [lindex $column 0]
            if {![hfmeas::is_finite $value]} {
                error "op_read: vector $name in $path is '$value', which is not a number"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc hfmeas::amplifier::value {op name} {
    if {![dict exists $op $name]} {
        error "operating point has no value '$name'"
    }
    return [dict get $op $name]
}

# Sum of the magnitudes of one quantity over a class
proc hfmeas::amplifier::sum {amplifier op class quantity} {
    set total 0.0
    foreach key [members $amplifier $class] {
        set total [expr {$total + abs([value $op ${key}_$quantity])}]
    }
    return $total
}

proc hfmeas::amplifier::terminal {amplifier op key pin} {
    variable pin_order
    if {![dict exists $amplifier devices $key]} {
        error "amplifier: no device '$key'"
    }
    set index [lsearch -exact $pin_order $pin]
    if {$index < 0} {
        error "amplifier: pin '$pin' is not one of $pin_order"
    }
    if {[lindex [dict get $amplifier devices $key nodes] $index] eq "0"} {
        return 0.0
    }
    return [value $op ${key}_v$pin]
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# Runs one deck in FOLDER, which holds the run's .spiceinit. ngspice exits 0
# after many failures, so its log is read for them as well.
proc hfmeas::amplifier::simulate {folder name text} {
    set deck [file join $folder $name.sp]
    set log  [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$status} {
        error "ngspice on $name.sp failed ($message), see $log"
    }
    set channel [open $log r]
    set text [::read $channel]
    close $channel
    if {[catch {log_check $text} message]} {
        error "ngspice on $name.sp: $message (see $log)"
    }
}

# Fails on the first line of an ngspice log that reports a failed run. The
# kit's pd2nw diode card has ikr = 0, for which ngspice prints "IKR too small
# - model effect disabled" on every run. That line is the card's, not a
# failure, and is passed over.
proc hfmeas::amplifier::log_check {text} {
    foreach line [split $text \n] {
        if {[regexp {IKR too small - model effect disabled!?\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {error|aborted|singular|too small|not available|no such} $line]} {
            error [string trim $line]
        }
    }
}

# ------------------------------------------------------------------------------
# Gamma of each device from a run of that device alone
# ------------------------------------------------------------------------------

# Deck of one device of each parameter set at its own terminal voltages from
# OP, as {deck groups names}. Gate and drain sit on ideal sources and the drain
# current is read through a unity transresistance, so gamma holds flicker and
# series-resistance noise too.
proc hfmeas::amplifier::gamma_deck {amplifier op header frequency} {
    set devices [dict get $amplifier devices]
    set groups {}
    dict for {key device} $devices {
        set class  [dict get $device class]
        set signature "$class [dict get $device model] [dict get $device params]"
        if {![dict exists $groups $signature]} {
            dict set groups $signature [dict create class $class key $key members {}]
        }
        set members [dict get $groups $signature members]
        lappend members $key
        dict set groups $signature members $members
    }

    set circuit {}
    set control {".control" "op"}
    set names {}
    set index 0
    dict for {signature group} $groups {
        set key   [dict get $group key]
        set model [dict get $devices $key model]
        set vs    [terminal $amplifier $op $key s]
        set vgs   [expr {[terminal $amplifier $op $key g] - $vs}]
        set vds   [expr {[terminal $amplifier $op $key d] - $vs}]
        set vbs   [expr {[terminal $amplifier $op $key b] - $vs}]
        lappend circuit \
            "Vg$index  g$index 0 dc $vgs ac 1" \
            "Vd$index  d$index 0 dc $vds" \
            "Vb$index  b$index 0 dc $vbs" \
            "Xone$index d$index g$index 0 b$index $model [dict get $devices $key params]" \
            "Hsense$index sense$index 0 Vd$index 1"
        lappend control "let one${index}_gm = @m.xone$index.m$model\[gm\]"
        lappend names one${index}_gm
        dict set groups $signature index $index
        incr index
    }
    lappend control {*}[writes gamma_op $names]
    dict for {signature group} $groups {
        set index [dict get $group index]
        lappend control \
            "noise v(sense$index) Vg$index lin 1 $frequency $frequency 1" \
            "write gamma_$index.raw onoise_spectrum"
    }
    lappend control ".endc" ".end"
    set deck [join [concat {{haulfront one device at a time}} \
        [list ".include $header"] {""} $circuit {""} $control] \n]\n
    return [list $deck $groups $names]
}

# Gamma of every device key, S_id / (4 k T gm), from the run of gamma_deck
proc hfmeas::amplifier::gamma_read {folder groups names kelvin} {
    set boltzmann 1.380649e-23
    set one [op_read $folder gamma_op $names]
    set gammas [dict create]
    dict for {signature group} $groups {
        set index [dict get $group index]
        set path  [file join $folder gamma_$index.raw]
        if {[catch {hfmeas::raw::plot [hfmeas::raw::read $path] *} plot]} {
            error "gamma_read: $plot"
        }
        set density [lindex [hfmeas::raw::vector $plot onoise_spectrum] 0]
        if {![hfmeas::is_finite $density] || $density <= 0.0} {
            error "gamma_read: noise density '$density' in $path"
        }
        set gm [value $one one${index}_gm]
        if {$gm <= 0.0} {
            error "gamma_read: one-device run $index has gm $gm"
        }
        set gamma [expr {$density ** 2 / (4.0 * $boltzmann * $kelvin * $gm)}]
        foreach key [dict get $group members] {
            dict set gammas $key $gamma
        }
    }
    return $gammas
}
