# ------------------------------------------------------------------------------
# density.test   Current density of drawn paths from a GDS
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*

# KLayout's Python module reads the GDS, as in make pictures.
proc python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc test_gds {} {
    set path [file join [hftest::folder density] cuts.gds]
    exec [python] [file join $hftest::cases density_cuts.py] $path
    return $path
}

# Runs the density script on a log of the given lines; returns its exit
# status and its output.
proc density {lines {gds ""}} {
    if {$gds eq ""} {
        set gds [test_gds]
    }
    set log [file join [file dirname $gds] block.log]
    hftest::write_file $log "Loading sky130A\n[join $lines \n]\nsize block width_um 30\n"
    set script [file join $hftest::root scripts density.py]
    set status [catch {exec [python] $script --log $log --gds $gds 2>@1} output]
    return [list $status $output]
}

proc ratio {output name} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $name} {
            return [lindex $line end]
        }
    }
    error "no row $name in: $output"
}

# ------------------------------------------------------------------------------
# Cuts counted from the GDS
# ------------------------------------------------------------------------------

# one row of six cuts, 1.2 mA: 0.2 mA a cut against 0.48
test density-cuts {cuts inside the box are counted through the hierarchy} -body {
    lassign [density {"density row cut via2 box 0.9 0.9 3.3 1.3 current_ma 1.2"}] status output
    list $status [ratio $output row] [regexp {6 cuts} $output]
} -result {0 0.42 1}

test density-cuts-both {a box over both placements counts twelve} -body {
    lassign [density {"density rows cut via2 box 0 0 4 12 current_ma 1.2"}] status output
    list $status [ratio $output rows] [regexp {12 cuts} $output]
} -result {0 0.21 1}

test density-cuts-partial {a cut cut by the box edge is not counted} -body {
    lassign [density {"density part cut via2 box 0.9 0.9 3.1 1.3 current_ma 1.2"}] status output
    list $status [regexp {5 cuts} $output]
} -result {0 1}

test density-cuts-over {more current than the cuts carry fails} -body {
    lassign [density {"density row cut via2 box 0.9 0.9 3.3 1.3 current_ma 3.0"}] status output
    list $status [ratio $output row] [regexp {over the limit: row} $output]
} -result {1 1.04 1}

test density-cuts-layer {the limit follows the layer} -body {
    lassign [density {"density one cut via1 box 19.9 19.9 20.4 20.4 current_ma 0.29"}] status output
    list $status [ratio $output one]
} -result {0 1.00}

# two via4 cuts, 4.0 mA: 2.0 mA a cut against 2.49
test density-cuts-via4 {via4 cuts take the kit's via4 limit} -body {
    lassign [density {"density strap cut via4 box 29.9 29.9 32.5 30.9 current_ma 4.0"}] status output
    list $status [ratio $output strap] [regexp {2 cuts} $output]
} -result {0 0.80 1}

test density-cuts-none {a box with no cut of its layer fails} -body {
    lassign [density {"density empty cut via2 box 19.9 19.9 20.4 20.4 current_ma 0.1"}] status output
    list $status [regexp {no via2 cut inside its box} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Metal widths
# ------------------------------------------------------------------------------

# 7.6 mA on 1.6 um of metal2 is 4.75 mA/um against 2.8; on metal3, 6.8
test density-metal {metal ratios follow the layer's limit} -body {
    lassign [density {"density m2 metal metal2 width_um 4 current_ma 7.6" \
                      "density m3 metal metal3 width_um 1.6 current_ma 7.6"}] status output
    list $status [ratio $output m2] [ratio $output m3]
} -result {0 0.68 0.70}

# 12 mA on 1.6 um of metal5 against 10.17 mA/um
test density-metal5 {metal5 takes its own limit} -body {
    lassign [density {"density strap metal metal5 width_um 1.6 current_ma 12"}] status output
    list $status [ratio $output strap]
} -result {0 0.74}

test density-metal-over {a narrow rail fails and names its path} -body {
    lassign [density {"density rail metal metal2 width_um 1.6 current_ma 7.6"}] status output
    list $status [ratio $output rail] [regexp {over the limit: rail} $output]
} -result {1 1.70 1}

test density-worst {the worst ratio is named whatever the order} -body {
    set one [lindex [density {"density a metal metal1 width_um 2 current_ma 1" \
                              "density b metal metal1 width_um 1 current_ma 2"}] 1]
    set two [lindex [density {"density b metal metal1 width_um 1 current_ma 2" \
                              "density a metal metal1 width_um 2 current_ma 1"}] 1]
    list [regexp {worst ratio 0.71 at b} $one] [regexp {worst ratio 0.71 at b} $two]
} -result {1 1}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test density-garbled {a density line with a missing field fails} -body {
    lassign [density {"density rail metal metal2 current_ma 7.6"}] status output
    list $status [regexp {unreadable density line} $output]
} -result {1 1}

test density-layer {a layer with no limit fails} -body {
    lassign [density {"density rail metal li1 width_um 1 current_ma 0.1"}] status output
    list $status [regexp {no limit for metal layer 'li1'} $output]
} -result {1 1}

test density-no-lines {a log with no density line fails} -body {
    lassign [density {}] status output
    list $status [regexp {prints no density line} $output]
} -result {1 1}

test density-no-gds {a missing GDS fails} -body {
    set folder [hftest::folder density]
    lassign [density {"density rail metal metal2 width_um 4 current_ma 1"} [file join $folder absent.gds]] status output
    list $status [regexp {no GDS} $output]
} -result {1 1}

hftest::cleanup
cleanupTests
