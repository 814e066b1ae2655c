# ------------------------------------------------------------------------------
# common.tcl   Shared setup and ngspice runner for the tests
# ------------------------------------------------------------------------------

package require tcltest 2.5

namespace eval hftest {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable cases   [file join $root tests cases]
    variable scratch ""
    variable runs    0
}

lappend auto_path [file join $hftest::root meas]
package require hfmeas

# ------------------------------------------------------------------------------
# Scratch folders
# ------------------------------------------------------------------------------

proc hftest::scratch {} {
    variable scratch
    if {$scratch eq ""} {
        set base /tmp
        if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
            set base $::env(TMPDIR)
        }
        set scratch [file join $base hfmeas-tests-[pid]-[clock clicks]]
        file mkdir $scratch
    }
    return $scratch
}

proc hftest::folder {name} {
    variable runs
    incr runs
    set folder [file join [scratch] [format %03d-%s $runs $name]]
    file mkdir $folder
    return $folder
}

proc hftest::cleanup {} {
    variable scratch
    if {$scratch ne ""} {
        file delete -force $scratch
        set scratch ""
    }
}

proc hftest::write_file {path text {translation auto}} {
    set channel [open $path w]
    fconfigure $channel -translation $translation
    puts -nonewline $channel $text
    close $channel
}

proc hftest::read_file {path {translation auto}} {
    set channel [open $path r]
    fconfigure $channel -translation $translation
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# PDK models
# ------------------------------------------------------------------------------

# Returns an include file that pulls in the named model files of the continuous
# sky130A library. The whole library takes about 12 s to read, so each test
# names the few files it needs.
proc hftest::pdk_models {names} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the sky130A models cannot be found"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set text "* sky130A model files\n"
    foreach name $names {
        set path [file join $library $name.spice]
        if {![file isfile $path]} {
            error "PDK model file $path is missing"
        }
        append text ".include $path\n"
    }
    return [list pdk_models.spice $text]
}

# ------------------------------------------------------------------------------
# ngspice runner
# ------------------------------------------------------------------------------

# Runs one deck of tests/cases in its own scratch folder, beside a start-up
# file that sets what the sign-off runs set, and returns the folder. extras
# is a dict of file name and text written next to the deck.
proc hftest::ngspice {deck {extras {}}} {
    variable cases
    set source [file join $cases $deck]
    if {![file isfile $source]} {
        error "deck $source is missing"
    }
    set folder [folder [file rootname $deck]]
    file copy $source $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    dict for {name text} $extras {
        write_file [file join $folder $name] $text
    }

    # SPICE_USERINIT_DIR points ngspice at this start-up file whatever the
    # caller's environment says.
    set here [pwd]
    cd $folder
    try {
        set failed [catch {
            exec env SPICE_USERINIT_DIR=$folder ngspice -b $deck 2>@1
        } output options]
    } finally {
        cd $here
    }
    write_file [file join $folder ngspice.log] $output

    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] on $deck:\n$output"
        }
        error "ngspice did not run on $deck: $output"
    }
    if {[regexp -nocase -line {^.*\merror.*$} $output line]} {
        error "ngspice reported an error on $deck: $line"
    }
    if {![string match "*Compatibility modes selected: hs a*" $output]} {
        error "ngspice did not read the start-up file for $deck"
    }
    return $folder
}

# ------------------------------------------------------------------------------
# Result matching
# ------------------------------------------------------------------------------

# Expected is a flat list of value and tolerance pairs, actual a list of values.
proc hftest::near {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected result $actual {
        if {![hfmeas::is_finite $result] || abs($result - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}

tcltest::customMatch near hftest::near
