# ------------------------------------------------------------------------------
# stress.tcl   Mirror currents with diffusion lengths as drawn
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

set blocks {hf_match hf_cancel hf_outbuf hf_bias}
set folder [file join [pwd] build stress]
file mkdir $folder

proc Fail {message} {
    puts stderr "stress: $message"
    exit 1
}

proc Slurp {path} {
    if {![file isfile $path]} {
        Fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Diffusion lengths from the layout logs
# ------------------------------------------------------------------------------

# Each layout script prints sa, sb and sd in um for every MOS as drawn, by
# its instance name in the schematic (a unit-finger group by its stem, XM2
# for XM2_1 to XM2_74).
set lengths [dict create]
foreach block $blocks {
    set path [file join [pwd] build layout $block.log]
    foreach line [split [Slurp $path] \n] {
        if {![string match "diffusion *" $line]} {
            continue
        }
        if {![regexp {^diffusion (\S+) sa (\S+) sb (\S+) sd (\S+)$} [string trim $line] -> name sa sb sd]} {
            Fail "$path: unreadable line '$line'"
        }
        foreach value [list $sa $sb $sd] {
            if {![hfmeas::is_finite $value] || $value < 0} {
                Fail "$path: '$line' holds no lengths"
            }
        }
        dict set lengths $block [string tolower $name] [list $sa $sb $sd]
    }
}

# ------------------------------------------------------------------------------
# Stressed copies of the blocks
# ------------------------------------------------------------------------------

set missing {}
foreach block $blocks {
    set lines {}
    foreach line [split [Slurp [file join [pwd] ip $block.spice]] \n] {
        set tokens [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $tokens 0]]
        if {[string index $name 0] eq "x" && [regexp {_[np]fet_} [lindex $tokens 5]]} {
            set stem [regsub {_[0-9]+$} $name ""]
            if {[dict exists $lengths $block $name]} {
                lassign [dict get $lengths $block $name] sa sb sd
            } elseif {[dict exists $lengths $block $stem]} {
                lassign [dict get $lengths $block $stem] sa sb sd
            } else {
                lappend missing "$block/$name"
                lappend lines $line
                continue
            }
            set line [regsub {\s*\$.*$} $line ""]
            append line " sa=$sa sb=$sb sd=$sd"
        }
        lappend lines $line
    }
    set channel [open [file join $folder $block.spice] w]
    puts $channel [join $lines \n]
    close $channel
}
if {[llength $missing] > 0} {
    Fail "no drawn diffusion lengths for [join $missing {, }]"
}

# ------------------------------------------------------------------------------
# Operating points at tt, plain and stressed
# ------------------------------------------------------------------------------

# currents read, by block and instance stem
set probes {
    i1     hf_match  xm1
    ip     hf_match  xmp
    i2     hf_cancel xm2
    i3     hf_cancel xm3
    ib     hf_cancel xmb
    i4     hf_outbuf xm4
    i5     hf_outbuf xm5
    icore  hf_bias   xm2
    isink  hf_bias   xm13
    ivbp   hf_bias   xm5
    ivbn   hf_bias   xm9
    ivb4   hf_bias   xm11
    isense hf_bias   xs1
}
set instances {hf_match xmatch hf_cancel xcancel hf_outbuf xoutbuf hf_bias xbias}

proc Devices {path stem} {
    set found {}
    foreach line [split [Slurp $path] \n] {
        set tokens [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $tokens 0]]
        if {$name eq $stem || [regexp "^${stem}_\[0-9\]+\$" $name]} {
            lappend found [list $name [lindex $tokens 5]]
        }
    }
    if {[llength $found] == 0} {
        Fail "$path: no device $stem"
    }
    return $found
}

proc Run {tag source} {
    global folder probes instances env
    set deck [file join $folder $tag.sp]
    set log  [file join $folder $tag.log]
    set text "haulfront mirror currents, $tag\n"
    append text ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    foreach block {hf_match hf_cancel hf_outbuf hf_bias} {
        append text ".include [file join $source $block.spice]\n"
    }
    foreach block {hf_rail hf_decap} {
        append text ".include [file join [pwd] ip $block.spice]\n"
    }
    append text ".include [file join [pwd] ip hf_lna.spice]\n"
    append text "Vdd vdd 0 1.8\nVen drive 0 1.8\nRen drive en 1k\nVs src 0 0\nRs src rfin 50\n"
    append text "xdut rfin rfout en vdd 0 0 hf_lna\n"
    append text "Cl rfout 0 0.5p\nRl rfout 0 1k\n.control\nset num_threads=1\nop\n"
    foreach {figure block stem} $probes {
        set terms {}
        foreach device [Devices [file join $source $block.spice] $stem] {
            lassign $device name model
            lappend terms "abs(@m.xdut.[dict get $instances $block].$name.m$model\[id\])"
        }
        append text "let $figure = [join $terms { + }]\n"
        append text "echo \"$figure = \$&$figure\"\n"
    }
    append text ".endc\n.end\n"
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        Fail "ngspice on $deck failed: $message"
    }
    set figures [dict create]
    foreach line [split [Slurp $log] \n] {
        if {[regexp {^(i[0-9a-z]+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    foreach {figure block stem} $probes {
        if {![dict exists $figures $figure] || ![hfmeas::is_finite [dict get $figures $figure]]} {
            Fail "$tag: no current $figure in $log"
        }
    }
    return $figures
}

set plain    [Run plain [file join [pwd] ip]]
set stressed [Run stressed $folder]

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

foreach run {plain stressed} {
    dict set $run r21 [expr {[dict get [set $run] i2] / [dict get [set $run] i1]}]
}
puts [format "%-6s %12s %12s %8s" figure plain stressed change]
set figures {}
foreach {figure block stem} $probes {
    lappend figures $figure
}
foreach figure [linsert $figures end r21] {
    set before [dict get $plain $figure]
    set after  [dict get $stressed $figure]
    puts [format "%-6s %12.5g %12.5g %+7.1f%%" $figure $before $after [expr {100.0 * ($after / $before - 1.0)}]]
}
