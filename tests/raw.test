# ------------------------------------------------------------------------------
# raw.test   Raw-file reader against ngspice output
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*

# ------------------------------------------------------------------------------
# Raw files of the divider and RC deck
# ------------------------------------------------------------------------------

set folder [hftest::ngspice raw_rc.sp]

proc raw_file {name} {
    return [file join $::folder $name]
}

# Largest difference between two lists of real or complex values
proc largest_difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "lengths differ: [llength $first] and [llength $second]"
    }
    set largest 0.0
    foreach a $first b $second {
        set largest [expr {max($largest, [hfmeas::cabs [hfmeas::csub $a $b]])}]
    }
    return $largest
}

# RC low-pass of 1 kohm and 1 nF
proc rc_response {frequency} {
    set omega_rc [expr {2.0 * acos(-1.0) * $frequency * 1e3 * 1e-9}]
    return [hfmeas::cdiv 1.0 [list 1.0 $omega_rc]]
}

# ------------------------------------------------------------------------------
# Real data
# ------------------------------------------------------------------------------

test raw-tran-binary {binary transient holds the divided sine at every point} -body {
    set plot  [hfmeas::raw::plot [hfmeas::raw::read [raw_file rc_tran.raw]] "Transient*"]
    set times [hfmeas::raw::vector $plot time]
    set vin   [hfmeas::raw::vector $plot v(in)]
    set vmid  [hfmeas::raw::vector $plot v(mid)]
    set sine  [lmap time $times {expr {sin(2.0 * acos(-1.0) * 10e6 * $time)}}]
    list [dict get $plot flags] [expr {[llength $times] > 40}] [lindex $times 0] \
        [expr {abs([lindex $times end] - 200e-9) < 1e-15}] \
        [expr {[largest_difference $vin $sine] < 1e-9}] \
        [expr {[largest_difference $vmid [lmap value $vin {expr {0.5 * $value}}]] < 1e-9}] \
        [expr {[hfmeas::worst max $vin] > 0.99}]
} -result {real 1 0.0 1 1 1 1}

test raw-tran-ascii {ASCII transient equals the binary one} -body {
    set binary [hfmeas::raw::plot [hfmeas::raw::read [raw_file rc_tran.raw]] "Transient*"]
    set ascii  [hfmeas::raw::plot [hfmeas::raw::read [raw_file rc_tran_ascii.raw]] "Transient*"]
    set result [list [dict get $ascii names] [dict get $ascii points]]
    foreach name [dict get $binary names] {
        lappend result [expr {[largest_difference [hfmeas::raw::vector $binary $name] \
                                                  [hfmeas::raw::vector $ascii $name]] < 1e-12}]
    }
    expr {[dict get $binary points] == [dict get $ascii points] ? $result : "points differ"}
} -match glob -result {{time v(in) v(mid) v(out) i(vin)} * 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Complex data
# ------------------------------------------------------------------------------

test raw-ac-binary {binary AC matches the RC response and the source current} -body {
    set plot [hfmeas::raw::plot [hfmeas::raw::read [raw_file rc_ac.raw]] "AC*"]
    set frequencies [hfmeas::raw::scale $plot]
    set expected [lmap frequency $frequencies {rc_response $frequency}]

    # the source current flows into its positive node: -(vin/2k + (vin - vout)/1k)
    set current [lmap frequency $frequencies {
        set branch [hfmeas::cdiv [hfmeas::csub 1.0 [rc_response $frequency]] 1e3]
        hfmeas::cscale [hfmeas::cadd $branch 5e-4] -1.0
    }]
    list [dict get $plot flags] $frequencies \
        [expr {[largest_difference [hfmeas::raw::vector $plot v(out)] $expected] < 1e-9}] \
        [expr {[largest_difference [hfmeas::raw::vector $plot v(mid)] [lrepeat 5 {0.5 0.0}]] < 1e-12}] \
        [expr {[largest_difference [hfmeas::raw::vector $plot i(vin)] $current] < 1e-12}]
} -result {complex {100000.0 200000.0 300000.0 400000.0 500000.0} 1 1 1}

test raw-ac-ascii {ASCII AC equals the binary one} -body {
    set binary [hfmeas::raw::plot [hfmeas::raw::read [raw_file rc_ac.raw]] "AC*"]
    set ascii  [hfmeas::raw::plot [hfmeas::raw::read [raw_file rc_ac_ascii.raw]] "AC*"]
    set result [dict get $ascii flags]
    foreach name [dict get $binary names] {
        lappend result [expr {[largest_difference [hfmeas::raw::vector $binary $name] \
                                                  [hfmeas::raw::vector $ascii $name]] < 1e-12}]
    }
    set result
} -result {complex 1 1 1 1 1}

test raw-ac-phase {RC phase is -atan(2 pi f RC) at 100 and 500 kHz} -body {
    set plot [hfmeas::raw::plot [hfmeas::raw::read [raw_file rc_ac.raw]] "AC*"]
    set vout [hfmeas::raw::vector $plot v(out)]
    list [hfmeas::cphase_deg [lindex $vout 0]] [hfmeas::cphase_deg [lindex $vout end]]
} -match near -result {-32.142 0.001 -72.343 0.001}

# ------------------------------------------------------------------------------
# Several plots in one file
# ------------------------------------------------------------------------------

foreach {name kind} {rc_all.raw binary rc_all_ascii.raw ascii} {
    test raw-multi-$kind "$kind file of three plots keeps their order and values" -body {
        set plots [hfmeas::raw::read [raw_file $name]]
        set op [hfmeas::raw::plot $plots "operating*"]
        list [lmap plot $plots {dict get $plot plotname}] \
            [hfmeas::raw::vector $op V(MID)] [hfmeas::raw::vector $op i(vin)] \
            [dict get [hfmeas::raw::plot $plots "ac analysis"] points]
    } -result {{{Operating Point} {Transient Analysis} {AC Analysis}} 0.5 -0.0005 5}
}

test raw-append {appended writes give one plot each} -body {
    set plots [hfmeas::raw::read [raw_file rc_append.raw]]
    list [lmap plot $plots {dict get $plot plotname}] [lmap plot $plots {dict get $plot flags}]
} -result {{{Operating Point} {AC Analysis}} {real complex}}

# ------------------------------------------------------------------------------
# Access errors
# ------------------------------------------------------------------------------

test raw-plot-none {a pattern that matches no plot fails} -body {
    hfmeas::raw::plot [hfmeas::raw::read [raw_file rc_all.raw]] "noise*"
} -returnCodes error -match glob -result {*no plot matches 'noise\*'*}

test raw-plot-several {a pattern that matches several plots fails} -body {
    hfmeas::raw::plot [hfmeas::raw::read [raw_file rc_all.raw]] "*analysis"
} -returnCodes error -match glob -result {*2 plots match*}

test raw-vector-missing {a missing vector is named in the error} -body {
    set plot [hfmeas::raw::plot [hfmeas::raw::read [raw_file rc_ac.raw]] "AC*"]
    hfmeas::raw::vector $plot v(rfout)
} -returnCodes error -match glob -result {*no vector 'v(rfout)'*}

test raw-scale-imaginary {a scale with an imaginary part fails} -body {
    hfmeas::raw::scale {plotname AC flags complex names frequency data {frequency {{1.0 0.0} {2.0 0.5}}}}
} -returnCodes error -match glob -result {*imaginary part*}

# ------------------------------------------------------------------------------
# Damaged files
# ------------------------------------------------------------------------------

# Copies a good raw file with one edit into the scratch folder. A replace
# edit is a regular expression and its substitute, applied once.
proc damaged_copy {name edit argument} {
    set text [hftest::read_file [raw_file $name] binary]
    switch -- $edit {
        replace {
            lassign $argument pattern substitute
            if {![regsub $pattern $text $substitute text]} {
                error "'$pattern' is not in $name"
            }
        }
        truncate {
            set text [string range $text 0 end-$argument]
        }
        default {
            error "unknown edit $edit"
        }
    }
    set path [file join [hftest::folder damaged] $name]
    hftest::write_file $path $text binary
    return $path
}

set garbles {
    points-word    {{No\. Points:} {No. P0ints:}}
    points-count   {{No\. Points: \d+} {No. Points: 4x}}
    flags          {{Flags: real} {Flags: rael}}
    variable-line  {{\tv\(in\)\t} "\tv(in)"}
    variable-index {{\t2\tv\(mid\)} "\t7\tv(mid)"}
    binary-mark    {{Binary:} {Bimary:}}
    stray-bytes    {{Plotname: } "Plotname\x01\x02 "}
    count-short    {{No\. Variables: 5} {No. Variables: 4}}
}
dict for {label edit} $garbles {
    test raw-garbled-$label "binary header edit '$label' fails" -body {
        hfmeas::raw::read [damaged_copy rc_tran.raw replace $edit]
    } -returnCodes error -match glob -result {raw file *}
}

set ascii_garbles {
    number {{e-0(\d)} {q-0\1}}
    label  {{\n 3\t} "\n 9\t"}
    values {{Values:} {Va1ues:}}
    nan    {{\n 1\t\S+} "\n 1\tnan"}
}
dict for {label edit} $ascii_garbles {
    test raw-garbled-ascii-$label "ASCII edit '$label' fails" -body {
        hfmeas::raw::read [damaged_copy rc_tran_ascii.raw replace $edit]
    } -returnCodes error -match glob -result {raw file *}
}

test raw-binary-nan {a NaN in binary data fails} -body {
    set nan [binary format w 0x7ff8000000000000]
    hfmeas::raw::read [damaged_copy rc_tran.raw replace [list "Binary:\n.{8}" "Binary:\n$nan"]]
} -returnCodes error -match glob -result {*value NaN at item 0 is not a finite number*}

test raw-garbled-points-high {a point count one above the data fails} -body {
    set plot [hfmeas::raw::plot [hfmeas::raw::read [raw_file rc_all.raw]] "Transient*"]
    set points [dict get $plot points]
    hfmeas::raw::read [damaged_copy rc_all.raw replace [list "No. Points: $points\n" "No. Points: [incr points]\n"]]
} -returnCodes error -match glob -result {raw file *}

test raw-truncated-binary {a binary file short of its points fails} -body {
    hfmeas::raw::read [damaged_copy rc_tran.raw truncate 100]
} -returnCodes error -match glob -result {*truncated*}

test raw-truncated-binary-last-plot {a multi-plot file cut in its last plot fails} -body {
    hfmeas::raw::read [damaged_copy rc_all.raw truncate 8]
} -returnCodes error -match glob -result {*'AC Analysis': truncated*}

test raw-truncated-ascii {an ASCII file short of its points fails} -body {
    hfmeas::raw::read [damaged_copy rc_tran_ascii.raw truncate 300]
} -returnCodes error -match glob -result {*truncated*}

test raw-truncated-ascii-number {an ASCII file cut inside its last number fails} -body {
    hfmeas::raw::read [damaged_copy rc_tran_ascii.raw truncate 8]
} -returnCodes error -match glob -result {*truncated*}

test raw-missing {a missing file fails} -body {
    hfmeas::raw::read [file join [hftest::scratch] absent.raw]
} -returnCodes error -match glob -result {*no such file*}

test raw-empty {an empty file fails} -body {
    set path [file join [hftest::folder empty] empty.raw]
    hftest::write_file $path ""
    hfmeas::raw::read $path
} -returnCodes error -match glob -result {*empty*}

hftest::cleanup
cleanupTests
