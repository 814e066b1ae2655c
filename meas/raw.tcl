# ------------------------------------------------------------------------------
# raw.tcl   ngspice raw-file reader
# ------------------------------------------------------------------------------

namespace eval hfmeas::raw {
    variable header_keys {
        Title              title
        Date               date
        Command            command
        Option             option
        Plotname           plotname
        Flags              flags
        {No. Variables}    variables
        {No. Points}       points
        Dimensions         dimensions
    }
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

proc hfmeas::raw::read {path} {
    if {![file isfile $path]} {
        error "raw file $path: no such file"
    }
    set channel [open $path rb]
    try {
        set content [::read $channel]
    } finally {
        close $channel
    }
    if {[string trim $content] eq ""} {
        error "raw file $path: empty"
    }

    set plots  {}
    set offset 0
    set length [string length $content]
    while {$offset < $length} {
        lassign [ReadPlot $content $offset $path [expr {[llength $plots] + 1}]] plot offset
        lappend plots $plot

        # blank lines close an ASCII plot
        while {$offset < $length && [string index $content $offset] in {"\n" "\r" " " "\t"}} {
            incr offset
        }
    }
    return $plots
}

proc hfmeas::raw::NextLine {content offsetName} {
    upvar 1 $offsetName offset
    set end [string first "\n" $content $offset]
    if {$end < 0} {
        set end [string length $content]
    }
    set line [string trimright [string range $content $offset [expr {$end - 1}]] "\r"]
    set offset [expr {$end + 1}]
    return $line
}

proc hfmeas::raw::ReadPlot {content offset path number} {
    variable header_keys
    set where "raw file $path, plot $number"
    set length [string length $content]

    # header
    set header [dict create]
    set format ""
    while {$format eq ""} {
        if {$offset >= $length} {
            error "$where: header ends before Binary: or Values:"
        }
        set line [NextLine $content offset]
        if {$line in {Binary: Values:}} {
            set format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {$line eq "Variables:"} {
            if {![dict exists $header variables]} {
                error "$where: Variables: comes before No. Variables:"
            }
            set count [dict get $header variables]
            if {![string is integer -strict $count] || $count < 1} {
                error "$where: '[Printable $count]' is not a valid count of variables"
            }
            set names {}
            set types {}
            for {set index 0} {$index < $count} {incr index} {
                if {$offset >= $length} {
                    error "$where: variable list ends early"
                }
                set line [NextLine $content offset]
                if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)(\s.*)?$} $line -> position name type]
                        || $position != $index} {
                    error "$where: garbled variable line '[Printable $line]'"
                }
                lappend names $name
                lappend types $type
            }
            dict set header names $names
            dict set header types $types
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s?(.*)$} $line -> key value]} {
            error "$where: garbled header line '[Printable $line]'"
        }
        if {![dict exists $header_keys $key]} {
            error "$where: unknown header line '[Printable $line]'"
        }
        dict set header [dict get $header_keys $key] $value
    }

    # required fields
    foreach {label field} {Plotname plotname Flags flags {No. Points} points Variables names} {
        if {![dict exists $header $field]} {
            error "$where: header has no $label: line"
        }
    }
    set value [dict get $header points]
    if {![string is integer -strict $value] || $value < 1} {
        error "$where: '[Printable $value]' is not a valid count of points"
    }
    set flags [dict get $header flags]
    set kind  [lindex $flags 0]
    if {$kind ni {real complex}} {
        error "$where: flags '$flags' name neither real nor complex data"
    }
    foreach flag [lrange $flags 1 end] {
        if {$flag ne "padded"} {
            error "$where: flag '$flag' is not supported"
        }
    }

    set names  [dict get $header names]
    set count  [llength $names]
    set points [dict get $header points]
    set width  [expr {$kind eq "complex" ? 2 : 1}]
    set plotname [dict get $header plotname]
    set where "raw file $path, plot '$plotname'"

    if {$format eq "binary"} {
        lassign [ReadBinary $content $offset $points $count $width $where] values offset
    } else {
        lassign [ReadAscii $content $offset $points $count $width $where] values offset
    }
    set columns [Columns $values $count $width]

    set data [dict create]
    foreach name $names column $columns {
        if {[dict exists $data $name]} {
            error "$where: vector '$name' appears twice"
        }
        dict set data $name $column
    }
    set plot [dict create \
        title     [expr {[dict exists $header title] ? [dict get $header title] : ""}] \
        date      [expr {[dict exists $header date]  ? [dict get $header date]  : ""}] \
        plotname  $plotname \
        flags     $flags \
        names     $names \
        types     [dict get $header types] \
        points    $points \
        data      $data]
    return [list $plot $offset]
}

proc hfmeas::raw::Printable {text} {
    set text [regsub -all {[^\x20-\x7e]} $text ?]
    if {[string length $text] > 60} {
        set text "[string range $text 0 59]..."
    }
    return $text
}

proc hfmeas::raw::ReadBinary {content offset points count width where} {
    set total [expr {$points * $count * $width}]
    set available [expr {([string length $content] - $offset) / 8}]
    if {$available < $total} {
        set whole [expr {$available / ($count * $width)}]
        error "$where: truncated, header gives $points points but data holds $whole"
    }
    if {![binary scan $content @${offset}q$total values]} {
        error "$where: binary data unreadable"
    }
    # max and min fail on NaN and return an infinity, which is far quicker
    # than looking at every value
    if {[catch {
        expr {abs([tcl::mathfunc::max {*}$values]) < Inf && abs([tcl::mathfunc::min {*}$values]) < Inf}
    } finite] || !$finite} {
        set bad [lsearch -regexp -nocase $values {nan|inf}]
        error "$where: value [lindex $values $bad] at item $bad is not a finite number"
    }
    return [list $values [expr {$offset + 8 * $total}]]
}

proc hfmeas::raw::ReadAscii {content offset points count width where} {
    set end [string first "\nTitle:" $content $offset]
    if {$end < 0} {
        set end [string length $content]
    }
    set segment [string range $content $offset $end]
    set tokens  [regexp -all -inline {\S+} $segment]

    # A file cut inside a number can still leave a number, so the last value
    # must have its line end.
    if {![regexp {\n\s*$} $segment]} {
        error "$where: truncated, the last value has no line end"
    }
    set expected [expr {$points * ($count + 1)}]
    if {[llength $tokens] < $expected} {
        set whole [expr {[llength $tokens] / ($count + 1)}]
        error "$where: truncated, header gives $points points but data holds $whole"
    }
    if {[llength $tokens] > $expected} {
        error "$where: data holds more than the $points points of the header"
    }

    set values {}
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        set label [lindex $tokens $position]
        if {$label ne $point} {
            error "$where: point $point is labelled '[Printable $label]'"
        }
        incr position
        for {set index 0} {$index < $count} {incr index} {
            set token [lindex $tokens $position]
            incr position
            set parts [split $token ,]
            if {[llength $parts] != $width} {
                error "$where: point $point vector $index holds '[Printable $token]', expected $width part(s)"
            }
            foreach part $parts {
                if {![hfmeas::is_finite $part]} {
                    error "$where: point $point vector $index holds '[Printable $token]', not a finite number"
                }
                lappend values [expr {double($part)}]
            }
        }
    }
    return [list $values [expr {$end + 1}]]
}

# The loop body is built for the vector count, so one foreach sorts the
# point-major data into columns.
proc hfmeas::raw::Columns {values count width} {
    set loopVariables {}
    set body {}
    for {set index 0} {$index < $count} {incr index} {
        if {$width == 1} {
            lappend loopVariables r$index
            append body "lappend column$index \$r$index\n"
        } else {
            lappend loopVariables r$index i$index
            append body "lappend column$index \[list \$r$index \$i$index\]\n"
        }
    }
    return [apply [list {values} "
        for {set index 0} {\$index < $count} {incr index} { set column\$index {} }
        foreach [list $loopVariables] \$values {$body}
        set columns {}
        for {set index 0} {\$index < $count} {incr index} { lappend columns \[set column\$index\] }
        return \$columns
    "] $values]
}

# ------------------------------------------------------------------------------
# Access
# ------------------------------------------------------------------------------

proc hfmeas::raw::plots {plots pattern} {
    set found {}
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            lappend found $plot
        }
    }
    return $found
}

proc hfmeas::raw::plot {plots pattern} {
    set found [plots $plots $pattern]
    set names [lmap plot $plots {dict get $plot plotname}]
    if {[llength $found] == 0} {
        error "raw: no plot matches '$pattern' (plots: [join $names {, }])"
    }
    if {[llength $found] > 1} {
        error "raw: [llength $found] plots match '$pattern' (plots: [join $names {, }])"
    }
    return [lindex $found 0]
}

proc hfmeas::raw::vector {plot name} {
    set data [dict get $plot data]
    foreach key [dict keys $data] {
        if {[string equal -nocase $key $name]} {
            return [dict get $data $key]
        }
    }
    set names [dict get $plot names]
    if {[llength $names] > 12} {
        set names [concat [lrange $names 0 11] ...]
    }
    error "raw: plot '[dict get $plot plotname]' has no vector '$name' (vectors: [join $names {, }])"
}

# The scale of a complex plot is stored complex. Its imaginary part must be zero.
proc hfmeas::raw::scale {plot} {
    set name   [lindex [dict get $plot names] 0]
    set values [dict get $plot data $name]
    if {[lindex [dict get $plot flags] 0] ne "complex"} {
        return $values
    }
    return [lmap value $values {
        lassign $value re im
        if {$im != 0.0} {
            error "raw: scale '$name' of plot '[dict get $plot plotname]' has an imaginary part"
        }
        set re
    }]
}
