# ------------------------------------------------------------------------------
# amplifier.test   Amplifier devices and operating-point files
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*

set top       [file join $hftest::cases amp_top.spice]
set extracted [file join $hftest::cases amp_extracted.spice]

# One schematic file holds all four blocks, so it is copied under each name.
proc schematic_dir {} {
    set folder [hftest::folder schematic]
    foreach block {hf_match hf_cancel hf_outbuf hf_bias} {
        file copy [file join $hftest::cases amp_schematic.spice] [file join $folder $block.spice]
    }
    return $folder
}

proc numbered {prefix count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

proc device_field {amplifier key field} {
    return [dict get $amplifier devices $key $field]
}

set amplifier [hfmeas::amplifier::read $extracted $top [schematic_dir]]

# ------------------------------------------------------------------------------
# Devices and nodes
# ------------------------------------------------------------------------------

test amplifier-devices {every class is found under its extracted names} -body {
    dict keys [dict get $amplifier devices]
} -result {m1_0 m1_1 mp_0 m2_0 m2_1 m3_0 bleed_0 m4_0 m5_0}

test amplifier-drain-first {a finger written source first is turned} -body {
    list [device_field $amplifier m1_0 nodes] [device_field $amplifier m1_1 nodes] \
        [device_field $amplifier m2_1 nodes]
} -result {{xdut.y xdut.x 0 0} {xdut.y xdut.x 0 0} {xdut.z xdut.x 0 0}}

test amplifier-bleed-nodes {the bleed's drain is z and its source stays inside} -body {
    device_field $amplifier bleed_0 nodes
} -result {xdut.z xdut.xcancel.gb xdut.xcancel.sb vdd}

test amplifier-output-nodes {the output devices sit on the testbench nets} -body {
    list [device_field $amplifier m4_0 nodes] [device_field $amplifier m5_0 nodes]
} -result {{vdd xdut.xoutbuf.g4 rfout rfout} {rfout xdut.xoutbuf.g5 0 0}}

test amplifier-device-fields {class, block, path, model and parameters} -body {
    set device [dict get $amplifier devices m1_0]
    list [dict get $device class] [dict get $device block] [dict get $device path] \
        [dict get $device model] [dict get $device params]
} -result {m1 hf_match xdut.xmatch.x0.msky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8 {ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=0.18}}

test amplifier-node {block nets map to ports, top nets and inner nodes} -body {
    list [hfmeas::amplifier::node $amplifier hf_outbuf z] \
        [hfmeas::amplifier::node $amplifier hf_match RFIN] \
        [hfmeas::amplifier::node $amplifier hf_cancel vss] \
        [hfmeas::amplifier::node $amplifier hf_cancel g3]
} -result {xdut.z rfin 0 xdut.xcancel.g3}

test amplifier-voltage {ground has no vector} -body {
    list [hfmeas::amplifier::voltage 0] [hfmeas::amplifier::voltage xdut.z]
} -result {0 v(xdut.z)}

test amplifier-node-block {an unknown block fails} -body {
    hfmeas::amplifier::node $amplifier hf_mixer z
} -returnCodes error -match glob -result {*no block 'hf_mixer'*}

test amplifier-feedback {both resistors between x and y are read} -body {
    dict get $amplifier feedback
} -result [list \
    [list {@r.xdut.xmatch.x3.x0.rhead[resistance]} {@r.xdut.xmatch.x3.x0.rbody[resistance]}] \
    [list {@r.xdut.xmatch.r0[resistance]}]]

test amplifier-cells {a cell keeps its instance and the nets it is placed on} -body {
    set cell [dict get $amplifier cells hf_outbuf]
    list [dict get $cell instance] [dict get $cell ports] [dict get $cell parent_nets]
} -result {xoutbuf {z rfout vb4 vbn vdd vss} {z rfout vb4 vbn vdd vss}}

test amplifier-members {members of a class in netlist order} -body {
    list [hfmeas::amplifier::members $amplifier m1] [hfmeas::amplifier::members $amplifier m5]
} -result {{m1_0 m1_1} m5_0}

test amplifier-members-unknown {a class with no device fails} -body {
    hfmeas::amplifier::members $amplifier m9
} -returnCodes error -match glob -result {*no device of class 'm9'*}

# ------------------------------------------------------------------------------
# Netlist errors
# ------------------------------------------------------------------------------

test amplifier-lost-finger {a finger missing from the netlist fails the width check} -setup {
    set path [file join [hftest::folder lost] extracted.spice]
    set text [hftest::read_file $extracted]
    hftest::write_file $path [regsub -line {^X1 y x vss vss .*$} $text ""]
} -body {
    hfmeas::amplifier::read $path $top [schematic_dir]
} -returnCodes error -match glob -result {m1: *add up to 6 um, against 12 um*}

test amplifier-two-instances {a block placed twice fails} -setup {
    set path [file join [hftest::folder twice] top.spice]
    set text [hftest::read_file $top]
    hftest::write_file $path [string map {".ends hf_lna" "xbias2 vbp vbb vb4 vbn vdd vss hf_bias\n.ends hf_lna"} $text]
} -body {
    hfmeas::amplifier::read $extracted $path [schematic_dir]
} -returnCodes error -result {hf_lna holds 2 instances of hf_bias, expected one}

test amplifier-no-schematic {a schematic folder without the blocks fails} -body {
    hfmeas::amplifier::read $extracted $top [hftest::folder empty]
} -returnCodes error -match glob -result {*netlist */hf_match.spice: no such file}

test amplifier-no-block {a netlist without a block fails} -body {
    hfmeas::amplifier::read $top $top [schematic_dir]
} -returnCodes error -match glob -result {*no subcircuit 'hf_match'*}

# ------------------------------------------------------------------------------
# Macro extracted flat
# ------------------------------------------------------------------------------

set flat_netlist [file join $hftest::cases amp_flat.spice]
set flat [hfmeas::amplifier::read $flat_netlist $top [schematic_dir]]

test amplifier-flat-devices {every class is found in the flat macro} -body {
    list [dict get $flat flat] [dict keys [dict get $flat devices]]
} -result {1 {m1_0 m1_1 mp_0 m2_0 m2_1 m3_0 bleed_0 m4_0 m5_0}}

test amplifier-flat-nodes {top nets, inner nets and both returns} -body {
    list [device_field $flat m1_0 nodes] [device_field $flat m2_1 nodes] \
        [device_field $flat bleed_0 nodes] [device_field $flat m5_0 nodes]
} -result {{xdut.y xdut.x 0 0} {xdut.z xdut.x 0 0} {xdut.z xdut.xcancel_gb xdut.xcancel_sb vdd} {rfout xdut.xoutbuf_g5 0 0}}

test amplifier-flat-path {a flat device is reached through the macro alone} -body {
    device_field $flat m1_0 path
} -result {xdut.x0.msky130_fd_pr__nfet_01v8}

test amplifier-flat-node {block nets of the flat macro} -body {
    list [hfmeas::amplifier::node $flat hf_cancel g3] [hfmeas::amplifier::node $flat hf_cancel vddb] \
        [hfmeas::amplifier::node $flat hf_match vss] [hfmeas::amplifier::node $flat hf_lna z] \
        [hfmeas::amplifier::node $flat hf_bias en]
} -result {xdut.xcancel_g3 xdut.vddb 0 xdut.z en}

test amplifier-flat-feedback {both resistors between x and y are read in the macro} -body {
    dict get $flat feedback
} -result [list \
    [list {@r.xdut.x3.x0.rhead[resistance]} {@r.xdut.x3.x0.rbody[resistance]}] \
    [list {@r.xdut.r0[resistance]}]]

test amplifier-width {a class's width in a block netlist and in the flat macro} -body {
    list [hfmeas::amplifier::width $amplifier $extracted m1] [hfmeas::amplifier::width $flat $flat_netlist m2] \
        [hfmeas::amplifier::width $flat $flat_netlist bleed]
} -match near -result {12 1e-9 12 1e-9 10 1e-9}

test amplifier-flat-lost-finger {a finger missing from the flat macro fails the width check} -setup {
    set path [file join [hftest::folder flatlost] flat.spice]
    set text [hftest::read_file $flat_netlist]
    hftest::write_file $path [regsub -line {^X5 z x .*$} $text ""]
} -body {
    hfmeas::amplifier::read $path $top [schematic_dir]
} -returnCodes error -match glob -result {m2: *add up to 6 um, against 12 um*}

test amplifier-flat-ports {a flat macro with other ports than the schematic fails} -setup {
    set path [file join [hftest::folder flatports] flat.spice]
    set text [hftest::read_file $flat_netlist]
    hftest::write_file $path [string map {"rfout en vdd vss vss_in" "rfout vdd vss"} $text]
} -body {
    hfmeas::amplifier::read $path $top [schematic_dir]
} -returnCodes error -match glob -result {*hf_lna has ports rfin rfout vdd vss, against*}

# ------------------------------------------------------------------------------
# Control lines
# ------------------------------------------------------------------------------

set quantities {gm gds gmbs id vdsat cgg cgs cgd cdd capbd capbs}

test amplifier-writes {150 vectors go to two raw files} -body {
    set lines [hfmeas::amplifier::writes op [numbered part_ 150]]
    list [llength $lines] \
        [lrange [lindex $lines 0] 0 2] [llength [lindex $lines 0]] [lindex $lines 0 end] \
        [lrange [lindex $lines 1] 0 2] [llength [lindex $lines 1]] [lindex $lines 1 end]
} -result {2 {write op_0.raw part_0} 102 part_99 {write op_1.raw part_100} 52 part_149}

test amplifier-op-control-count {every quantity and live pin of every device is saved} -body {
    lassign [hfmeas::amplifier::op_control $amplifier op $quantities] lines names
    set writes [lsearch -all -inline -glob $lines write*]
    list [llength $names] [llength [lsearch -all -glob $lines let*]] [llength $writes] \
        [expr {[llength [lindex $writes 0]] - 2}] [expr {[llength [lindex $writes 1]] - 2}]
} -result {127 127 2 100 27}

test amplifier-op-control-lines {device, pin and feedback lines} -body {
    lassign [hfmeas::amplifier::op_control $amplifier op {gm vdsat}] lines names
    list [lrange $names 0 3] \
        [lsearch -inline $lines "let m1_0_gm *"] \
        [lsearch -inline $lines "let m1_0_vd *"] \
        [lsearch -inline $lines "let m1_0_vs *"] \
        [lsearch -inline $lines "let m5_0_vdsat *"] \
        [lsearch -inline $lines "let bleed_0_vs *"] \
        [lrange $names end-1 end] \
        [lsearch -inline $lines "let rf_0 *"] \
        [lsearch -inline $lines "let rf_1 *"]
} -result [list {m1_0_gm m1_0_vdsat m1_0_vd m1_0_vg} \
    {let m1_0_gm = @m.xdut.xmatch.x0.msky130_fd_pr__nfet_01v8[gm]} \
    {let m1_0_vd = v(xdut.y)} \
    {} \
    {let m5_0_vdsat = @m.xdut.xoutbuf.x1.msky130_fd_pr__nfet_01v8[vdsat]} \
    {let bleed_0_vs = v(xdut.xcancel.sb)} \
    {rf_0 rf_1} \
    {let rf_0 = @r.xdut.xmatch.x3.x0.rhead[resistance] + @r.xdut.xmatch.x3.x0.rbody[resistance]} \
    {let rf_1 = @r.xdut.xmatch.r0[resistance]}]

test amplifier-op-control-quantity {a quantity that is no word fails} -body {
    hfmeas::amplifier::op_control $amplifier op {gm {id]}}
} -returnCodes error -match glob -result {op_control: 'id]' is not a device quantity}

# ------------------------------------------------------------------------------
# Operating point files
# ------------------------------------------------------------------------------

# The divider is 3 kohm over 1 kohm from 2 V, so mid sits at 0.5 V and 0.5 mA
# flows through r1. The 147 parts fill the first file and spill into the second.
set op_names [concat {mid_v r1_current} [numbered part_ 147] r1_ohm]
set op_lines [list "let mid_v = v(mid)" "let r1_current = @r1\[i\]"]
for {set index 0} {$index < 147} {incr index} {
    lappend op_lines "let part_$index = $index + 0.25"
}
lappend op_lines "let r1_ohm = @r1\[resistance\]" {*}[hfmeas::amplifier::writes op $op_names]
set op_folder [hftest::ngspice op_divider.sp [dict create op_lines.sp "[join $op_lines \n]\n"]]

test amplifier-op-read {values of both files come back by name} -body {
    set op [hfmeas::amplifier::op_read $op_folder op $op_names]
    list [dict size $op] [dict get $op mid_v] [dict get $op r1_current] [dict get $op r1_ohm] \
        [dict get $op part_0] [dict get $op part_146]
} -match near -result {150 0 0.5 1e-9 5e-4 1e-12 3000 1e-6 0.25 1e-12 146.25 1e-9}

test amplifier-op-files {the divider run wrote two files} -body {
    lsort [lmap path [glob -directory $op_folder op_*.raw] {file tail $path}]
} -result {op_0.raw op_1.raw}

test amplifier-sum-terminal {sum takes magnitudes and ground reads zero} -body {
    set op [dict create m1_0_gm 0.01 m1_1_gm -0.03 m5_0_vd 0.41 m5_0_vg 0.6]
    list [hfmeas::amplifier::sum $amplifier $op m1 gm] \
        [hfmeas::amplifier::terminal $amplifier $op m5_0 d] \
        [hfmeas::amplifier::terminal $amplifier $op m5_0 s]
} -match near -result {0.04 1e-12 0.41 1e-12 0.0 0.0}

test amplifier-terminal-missing {a pin voltage not in the operating point fails} -body {
    hfmeas::amplifier::terminal $amplifier [dict create m5_0_vd 0.41] m5_0 g
} -returnCodes error -result {operating point has no value 'm5_0_vg'}

test amplifier-op-missing-file {a raw file not written fails} -setup {
    set folder [hftest::folder missing]
    file copy [file join $op_folder op_0.raw] $folder
} -body {
    hfmeas::amplifier::op_read $folder op $op_names
} -returnCodes error -match glob -result {op_read: no file */op_1.raw}

test amplifier-op-missing-vector {a name the file does not hold fails} -body {
    hfmeas::amplifier::op_read $op_folder op [concat $op_names r2_ohm]
} -returnCodes error -match glob -result {op_read: vector r2_ohm missing from */op_1.raw}

test amplifier-op-truncated {a raw file cut short fails} -setup {
    set folder [hftest::folder truncated]
    set text [hftest::read_file [file join $op_folder op_0.raw] binary]
    hftest::write_file [file join $folder op_0.raw] [string range $text 0 end-12] binary
} -body {
    hfmeas::amplifier::op_read $folder op [lrange $op_names 0 99]
} -returnCodes error -match glob -result {op_read: raw file */op_0.raw*truncated*}

# The hand-written raw files are kept as text and put under the name that
# op_read looks for in a scratch folder.
proc raw_case {name} {
    set folder [hftest::folder $name]
    file copy [file join $hftest::cases $name.txt] [file join $folder ${name}_0.raw]
    return $folder
}

test amplifier-op-garbled {a garbled value fails} -body {
    hfmeas::amplifier::op_read [raw_case op_garbled] op_garbled {mid_v r1_current}
} -returnCodes error -match glob -result {op_read: raw file */op_garbled_0.raw*'5.0O0000000000000e-04', not a finite number}

test amplifier-op-complex {a value that is no real number fails} -body {
    hfmeas::amplifier::op_read [raw_case op_complex] op_complex {mid_v r1_current}
} -returnCodes error -match glob -result {op_read: vector mid_v in */op_complex_0.raw is '0.5 0.0', which is not a number}

test amplifier-op-empty {asking for no vectors fails} -body {
    hfmeas::amplifier::op_read $op_folder op {}
} -returnCodes error -match glob -result {op_read: no vectors asked for*}

# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

test amplifier-log-clean {a log without failures passes} -body {
    hfmeas::amplifier::log_check "Circuit: haulfront\nDoing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\n"
} -result {}

test amplifier-log-ikr {the kit's pd2nw card warning is passed over} -body {
    hfmeas::amplifier::log_check "Warning: xdut.xmatch.xd2:pdiode: IKR too small - model effect disabled!\nNo. of Data Rows : 1\n"
} -result {}

test amplifier-log-timestep {a time step too small still fails} -body {
    hfmeas::amplifier::log_check "Warning: xdut.xmatch.xd2:pdiode: IKR too small - model effect disabled!\nError: timestep too small; time = 1e-09\n"
} -returnCodes error -result {Error: timestep too small; time = 1e-09}

test amplifier-log-singular {a singular matrix fails} -body {
    hfmeas::amplifier::log_check "Warning: singular matrix:  check nodes xdut.x and xdut.y\n"
} -returnCodes error -match glob -result {*singular matrix*}

hftest::cleanup
cleanupTests
