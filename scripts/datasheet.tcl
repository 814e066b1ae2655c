# ------------------------------------------------------------------------------
# datasheet.tcl   Datasheet plots from the sign-off results
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval datasheet {
    variable root       [file normalize [file join [file dirname [info script]] ..]]
    variable corners    {tt ss_hot ss_cold ff_cold}
    variable colours    {tt #000000 ss_hot #c0392b ss_cold #1f5fa8 ff_cold #2e8b3d}
    variable source_ohm 50.0
    variable fit_points 3
    variable font       "DejaVu Sans"
    variable size       {800 500}
}

lappend auto_path [file join $datasheet::root meas]
package require hfmeas

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc datasheet::slurp {path} {
    if {![file isfile $path]} {
        error "datasheet: $path is missing"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc datasheet::spill {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# Returns the bound KEY (min or max) of the [[spec]] row named ROW.
proc datasheet::limit {path row key} {
    set specs {}
    set current ""
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                lappend specs $current
            }
            set current [expr {$line eq "\[\[spec\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$current ne "" && [regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> name value]} {
            dict set current $name $value
        }
    }
    if {$current ne ""} {
        lappend specs $current
    }

    set found {}
    foreach spec $specs {
        if {[dict exists $spec name] && [dict get $spec name] eq "\"$row\""} {
            lappend found $spec
        }
    }
    if {[llength $found] != 1} {
        error "datasheet: $path holds [llength $found] spec rows named '$row'"
    }
    set spec [lindex $found 0]
    if {![dict exists $spec $key]} {
        error "datasheet: spec row '$row' in $path has no $key"
    }
    set value [string trim [lindex [split [dict get $spec $key] #] 0]]
    if {![hfmeas::is_finite $value]} {
        error "datasheet: $key of spec row '$row' in $path is '$value', not a number"
    }
    return [expr {double($value)}]
}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

# Returns the root and the path of FILE in the nominal run BENCH/CORNER of the
# first root that holds that folder. Mismatch samples sit beside it as
# CORNER_sample_N and are never taken.
proc datasheet::locate {roots bench corner file} {
    foreach spec $roots {
        set folder [file join $spec $bench $corner]
        if {[file isdirectory $folder]} {
            set path [file join $folder $file]
            if {![file isfile $path]} {
                error "datasheet: $path is missing"
            }
            return [list $spec $path]
        }
    }
    error "datasheet: no run folder $bench/$corner under [join $roots {, }]"
}

# signoff run leaves NAME/spec, signoff sim leaves NAME.sim.BENCH/spec.
proc datasheet::run_label {spec} {
    set spec [file normalize $spec]
    set run  [file tail [file dirname $spec]]
    if {[file tail $spec] ne "spec" || $run eq ""} {
        error "datasheet: $spec is not the spec folder of a sign-off run"
    }
    if {[regexp {^[^.]+\.sim\.[^.]+$} $run]} {
        return "signoff sim"
    }
    if {[regexp {^[^.]+$} $run]} {
        return "signoff run"
    }
    error "datasheet: $spec is not the spec folder of a sign-off run"
}

# The cells of a run are listed in its own cells.spice, each under a line
# "* CELL, extracted by Magic" or another origin.
proc datasheet::netlist_source {folder} {
    set path [file join $folder cells.spice]
    set origins {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\*\s+(\S+),\s+(.+?)\s*$} $line -> cell origin]} {
            lappend origins $origin
        }
    }
    if {[llength $origins] == 0} {
        error "datasheet: $path names the origin of no cell"
    }
    set extracted [llength [lsearch -all -exact $origins "extracted by Magic"]]
    if {$extracted == [llength $origins]} {
        return "extracted layout"
    }
    if {$extracted == 0} {
        return "schematic"
    }
    error "datasheet: $path mixes extracted and schematic cells"
}

# Joins the labels of every run behind one figure.
proc datasheet::caption {parts} {
    return [join [lsort -unique $parts] " and "]
}

# ------------------------------------------------------------------------------
# Band sweeps
# ------------------------------------------------------------------------------

proc datasheet::band_check {path frequency} {
    if {[llength $frequency] < 2} {
        error "datasheet: $path holds [llength $frequency] frequency points"
    }
    set first [lindex $frequency 0]
    set last  [lindex $frequency end]
    if {abs($first - 0.4e9) > 1e6 || abs($last - 1.0e9) > 1e6} {
        error "datasheet: $path sweeps $first to $last Hz, not 0.4 to 1.0 GHz"
    }
}

# Rows of frequency in GHz, voltage gain and S11 in dB.
proc datasheet::gain_s11 {path} {
    set band [hfmeas::raw::plot [hfmeas::raw::read $path] *]
    set frequency [hfmeas::raw::scale $band]
    band_check $path $frequency
    set rows {}
    foreach f $frequency emf [hfmeas::raw::vector $band v(src)] \
            port [hfmeas::raw::vector $band v(rfin)] output [hfmeas::raw::vector $band v(rfout)] {
        set gain [hfmeas::db20 [hfmeas::cdiv $output $port]]
        set s11  [hfmeas::db20 [hfmeas::s11_from_port $port $emf]]
        lappend rows [list [expr {$f / 1e9}] $gain $s11]
    }
    return $rows
}

# Rows of frequency in GHz and NF in dB against a 290 K source.
proc datasheet::noise_figure {path} {
    variable source_ohm
    set band [hfmeas::raw::plot [hfmeas::raw::read $path] *]
    set frequency [hfmeas::raw::scale $band]
    band_check $path $frequency
    set rows {}
    foreach f $frequency density [hfmeas::raw::vector $band inoise_spectrum] {
        lappend rows [list [expr {$f / 1e9}] [hfmeas::nf_db $density $source_ohm]]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Two-tone sweep
# ------------------------------------------------------------------------------

# Rows of tone power, fundamental and IM3 in dBm, after a '#' header line.
proc datasheet::two_tone_read {path} {
    set lines [lmap line [split [slurp $path] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] == 0} {
        error "datasheet: $path is empty"
    }
    if {[string index [string trimleft [lindex $lines 0]] 0] ne "#"} {
        error "datasheet: $path does not begin with a '#' header line"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "datasheet: $path line $number holds [llength $fields] fields, not 3"
        }
        foreach field $fields {
            if {![hfmeas::is_finite $field]} {
                error "datasheet: $path line $number: '$field' is not a number"
            }
        }
        if {[llength $rows] > 0 && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "datasheet: $path line $number: tone power does not rise"
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    return $rows
}

# Fits lines of slope 1 and 3 to the lowest COUNT rows and returns their
# offsets and crossing (iip3_dbm, oip3_dbm).
proc datasheet::intercept {rows {count 3}} {
    if {[llength $rows] < $count || $count < 2} {
        error "datasheet: two-tone sweep holds [llength $rows] rows, the fit needs $count"
    }
    set lowest [lrange $rows 0 [expr {$count - 1}]]
    lassign [lindex $lowest 0] x0 f0 i0
    lassign [lindex $lowest end] x1 f1 i1
    set fundamental_slope [expr {($f1 - $f0) / double($x1 - $x0)}]
    set im3_slope         [expr {($i1 - $i0) / double($x1 - $x0)}]
    if {abs($fundamental_slope - 1.0) > 0.2 || abs($im3_slope - 3.0) > 0.5} {
        error [format "datasheet: two-tone slopes %.2f and %.2f at the lowest %d tones are not near 1 and 3" \
            $fundamental_slope $im3_slope $count]
    }

    set fundamental_offset 0.0
    set im3_offset         0.0
    foreach row $lowest {
        lassign $row tone fundamental im3
        set fundamental_offset [expr {$fundamental_offset + ($fundamental - $tone) / double($count)}]
        set im3_offset         [expr {$im3_offset + ($im3 - 3.0 * $tone) / double($count)}]
    }
    set iip3 [expr {($fundamental_offset - $im3_offset) / 2.0}]
    return [dict create fundamental_offset $fundamental_offset im3_offset $im3_offset \
        iip3_dbm $iip3 oip3_dbm [expr {$iip3 + $fundamental_offset}]]
}

# ------------------------------------------------------------------------------
# gnuplot
# ------------------------------------------------------------------------------

proc datasheet::write_rows {path rows format} {
    set text ""
    foreach row $rows {
        append text [format $format {*}$row] \n
    }
    spill $path $text
}

proc datasheet::terminal {png} {
    variable font
    variable size
    return [join [list \
        "set terminal pngcairo size [join $size ,] font \"$font,10\" noenhanced" \
        "set output \"$png\"" \
        "set grid lc rgb \"#d0d0d0\"" \
        "set border lw 1"] \n]
}

proc datasheet::continued {items} {
    return [join $items ", \\\n     "]
}

# Stops on any word from gnuplot, since a warning usually means an empty plot.
proc datasheet::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "datasheet: gnuplot is not on PATH"
    }
    if {[catch {exec gnuplot $script 2>@1} output] || [string trim $output] ne ""} {
        error "datasheet: gnuplot on $script: $output"
    }
}

# cairo takes whatever font comes nearest, which would change every picture.
proc datasheet::font_check {} {
    variable font
    if {[auto_execok fc-match] eq ""} {
        error "datasheet: fc-match is not on PATH, so the font cannot be checked"
    }
    set family [exec fc-match -f %{family} $font]
    if {$font ni [split $family ,]} {
        error "datasheet: font '$font' is not installed (fc-match gives '$family')"
    }
}

proc datasheet::colour {corner} {
    variable colours
    if {![dict exists $colours $corner]} {
        error "datasheet: corner '$corner' has no colour, so it is not a corner of the specification"
    }
    return [dict get $colours $corner]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc datasheet::figure_gain_s11 {roots corners work png limits} {
    set labels {}
    set gain_lines {}
    set s11_lines  {}
    foreach corner $corners {
        lassign [locate $roots ac $corner ac_band.raw] spec path
        lappend labels "[netlist_source [file dirname $path]], [run_label $spec]"
        set data [file join $work gain_s11_$corner.dat]
        write_rows $data [gain_s11 $path] "%.4f %9.4f %9.4f"
        set style "with lines lw 2 lc rgb \"[colour $corner]\" title \"$corner\""
        lappend gain_lines "\"$data\" using 1:2 $style"
        lappend s11_lines  "\"$data\" using 1:3 $style"
    }
    set gain_min [dict get $limits gain_min]
    set s11_max  [dict get $limits s11_max]
    set limit "with lines dt 2 lw 1.5 lc rgb \"#555555\""
    lappend gain_lines "$gain_min $limit title \"limit [format %g $gain_min] dB\""
    lappend s11_lines  "$s11_max $limit title \"limit [format %g $s11_max] dB\""

    set script [file join $work gain_s11.gp]
    spill $script [join [list \
        [terminal $png] \
        "set multiplot layout 2,1 title \"Voltage gain and S11, [caption $labels], nominal\"" \
        "set lmargin 10" \
        "set rmargin 18" \
        "set key at screen 0.99, graph 1 right top" \
        "set xrange \[0.4:1.0\]" \
        "set xtics 0.1" \
        "set offsets 0, 0, 1, 1" \
        "set format x \"\"" \
        "set ylabel \"|v(rfout)/v(rfin)| (dB)\"" \
        "plot [continued $gain_lines]" \
        "set format x \"%.1f\"" \
        "set xlabel \"Frequency (GHz)\"" \
        "set ylabel \"S11 (dB)\"" \
        "plot [continued $s11_lines]" \
        "unset multiplot"] \n]\n
    gnuplot $script
}

proc datasheet::figure_nf {roots corners work png limits} {
    set labels {}
    set lines  {}
    foreach corner $corners {
        lassign [locate $roots noise $corner noise_band.raw] spec path
        lappend labels "[netlist_source [file dirname $path]], [run_label $spec]"
        set data [file join $work nf_$corner.dat]
        write_rows $data [noise_figure $path] "%.4f %9.4f"
        lappend lines "\"$data\" using 1:2 with lines lw 2 lc rgb \"[colour $corner]\" title \"$corner\""
    }
    set nf_max [dict get $limits nf_max]
    lappend lines "$nf_max with lines dt 2 lw 1.5 lc rgb \"#555555\" title \"limit [format %g $nf_max] dB\""

    set script [file join $work nf.gp]
    spill $script [join [list \
        [terminal $png] \
        "set title \"Noise figure, 290 K source, [caption $labels], nominal\"" \
        "set lmargin 10" \
        "set rmargin 18" \
        "set key at screen 0.99, graph 1 right top" \
        "set xrange \[0.4:1.0\]" \
        "set xtics 0.1" \
        "set format x \"%.1f\"" \
        "set yrange \[0:*\]" \
        "set offsets 0, 0, 1, 0" \
        "set xlabel \"Frequency (GHz)\"" \
        "set ylabel \"NF (dB)\"" \
        "plot [continued $lines]"] \n]\n
    gnuplot $script
}

proc datasheet::figure_two_tone {roots work png} {
    variable fit_points
    lassign [locate $roots model tt model_two_tone.txt] spec path
    set rows [two_tone_read $path]
    set fit  [intercept $rows $fit_points]
    dict with fit {}

    set data [file join $work two_tone.dat]
    write_rows $data $rows "%7.2f %9.3f %9.3f"
    set low  [expr {floor([lindex $rows 0 0] / 5.0) * 5.0 - 5.0}]
    set high [expr {ceil(max($iip3_dbm, [lindex $rows end 0]) / 5.0) * 5.0 + 5.0}]
    set iip3 [format %.1f $iip3_dbm]

    set script [file join $work two_tone.gp]
    spill $script [join [list \
        [terminal $png] \
        "set title \"Two-tone output against tone power, model, [run_label $spec], tt\"" \
        "set key left top box opaque" \
        "set offsets 0, 0, 10, 10" \
        "set xrange \[$low:$high\]" \
        "set xlabel \"Tone power, available from the 50 ohm source (dBm)\"" \
        "set ylabel \"Output power in 1 kohm (dBm)\"" \
        "set arrow from $iip3_dbm, graph 0 to $iip3_dbm, $oip3_dbm nohead dt 3 lc rgb \"#555555\"" \
        "fundamental(x) = x + $fundamental_offset" \
        "im3(x) = 3.0 * x + $im3_offset" \
        "plot \"$data\" using 1:2 with points pt 7 ps 1.2 lc rgb \"#1f5fa8\" title \"fundamental\", \\" \
        "     \"$data\" using 1:3 with points pt 5 ps 1.2 lc rgb \"#c0392b\" title \"IM3\", \\" \
        "     fundamental(x) with lines dt 2 lw 1.5 lc rgb \"#1f5fa8\" title \"slope 1, lowest $fit_points tones\", \\" \
        "     im3(x) with lines dt 2 lw 1.5 lc rgb \"#c0392b\" title \"slope 3, lowest $fit_points tones\", \\" \
        "     \"+\" using ($iip3_dbm):($oip3_dbm) every ::0::0 with points pt 6 ps 2.5 lw 2 lc rgb \"#000000\" title \"IIP3 = $iip3 dBm\""] \n]\n
    gnuplot $script
    return $iip3_dbm
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc datasheet::main {arguments} {
    variable root
    variable corners

    set figures [file join $root doc figures]
    set roots {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --corners {
                if {[llength $arguments] == 0} {
                    error "datasheet: --corners needs a list of corners"
                }
                set arguments [lassign $arguments value]
                set corners [split [string map {, " "} $value]]
                set corners [lmap corner $corners {if {$corner eq ""} continue; set corner}]
                if {[llength $corners] == 0} {
                    error "datasheet: --corners names no corner"
                }
            }
            --figures {
                if {[llength $arguments] == 0} {
                    error "datasheet: --figures needs a folder"
                }
                set arguments [lassign $arguments figures]
            }
            default {
                if {[string match -* $word]} {
                    error "datasheet: unknown option $word"
                }
                lappend roots $word
            }
        }
    }
    if {[llength $roots] == 0} {
        set roots [list [file join $root build signoff haulfront spec]]
    }
    set roots   [lmap spec $roots {file normalize $spec}]
    set figures [file normalize $figures]

    font_check

    # every file of the last run goes, so no corner is left over from it
    set work [file join $root build datasheet]
    file delete -force $work
    file mkdir $work $figures

    set table [file join $root signoff haulfront.limits.toml]
    set limits [dict create \
        gain_min [limit $table gain min] \
        s11_max  [limit $table s11 max] \
        nf_max   [limit $table nf max]]

    # render in the work folder
    figure_gain_s11 $roots $corners $work [file join $work gain_s11.png] $limits
    figure_nf       $roots $corners $work [file join $work nf.png] $limits
    set iip3 [figure_two_tone $roots $work [file join $work two_tone.png]]

    # The figures are copied only once all three are made, to avoid leaving a
    # mix of old and new pictures after a failure.
    foreach name {gain_s11 nf two_tone} {
        file copy -force [file join $work $name.png] $figures
        puts [format "%-14s %s" $name.png [file join $figures $name.png]]
    }
    puts [format "%-14s %.2f dBm" "IIP3 at tt" $iip3]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
