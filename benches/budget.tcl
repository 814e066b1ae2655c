# ------------------------------------------------------------------------------
# budget.tcl   Written noise budget against .noise at 900 MHz
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

proc Fail {message} {
    puts stderr "budget: $message"
    exit 1
}

# run environment
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        Fail "$name is not set"
    }
}
set folder  [file normalize $env(SIGNOFF_DIR)]
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set top     [file normalize [file join [pwd] ip hf_lna.spice]]
foreach path [list $header $netlist $top] {
    if {![file isfile $path]} {
        Fail "no file $path"
    }
}
if {![string is double -strict $env(SIGNOFF_TEMP)]} {
    Fail "SIGNOFF_TEMP '$env(SIGNOFF_TEMP)' is not a number"
}

# constants and testbench values
set boltzmann   1.380649e-23
set reference_k 290.0
set device_k    [expr {$env(SIGNOFF_TEMP) + 273.15}]
set frequency   0.9e9
set source_ohm  50.0
set load_ohm    1000.0
set band_low    0.4e9
set band_high   1.0e9
set band_points 61

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

# ports and elements of one subcircuit
proc Subcircuit {path subckt} {
    if {[catch {hfmeas::netlist::lines $path} entries]} {
        Fail $entries
    }
    set lines [lmap entry $entries {lindex $entry 1}]

    set inside 0
    set ports  {}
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
    Fail "$path: no subcircuit '$subckt' with its .ends"
}

proc Element {cell name} {
    foreach element [dict get $cell elements] {
        if {[dict get $element name] eq [string tolower $name]} {
            return $element
        }
    }
    Fail "no element '$name'"
}

# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

# hf_lna as placed in the testbench
set lna [Subcircuit $top hf_lna]
if {[llength [dict get $lna ports]] != 4} {
    Fail "hf_lna has ports [dict get $lna ports], expected rfin rfout vdd vss"
}
set top_nets [dict create]
foreach port [dict get $lna ports] net {rfin rfout vdd 0} {
    dict set top_nets $port $net
}

set cells [dict create]
foreach block {hf_match hf_cancel hf_outbuf hf_bias} {
    set found {}
    foreach element [dict get $lna elements] {
        if {[dict get $element model] eq $block} {
            lappend found $element
        }
    }
    if {[llength $found] != 1} {
        Fail "hf_lna holds [llength $found] instances of $block, expected one"
    }
    set cell [Subcircuit $netlist $block]
    dict set cell instance [dict get [lindex $found 0] name]
    dict set cell parent_nets [dict get [lindex $found 0] nets]
    if {[llength [dict get $cell parent_nets]] != [llength [dict get $cell ports]]} {
        Fail "instance of $block does not match its port list"
    }
    dict set cells $block $cell
}

# ngspice node of a net seen inside a block
proc Node {block net} {
    global cells top_nets
    set cell [dict get $cells $block]
    set index [lsearch -exact [dict get $cell ports] $net]
    if {$index < 0} {
        return "xdut.[dict get $cell instance].$net"
    }
    set parent [lindex [dict get $cell parent_nets] $index]
    if {[dict exists $top_nets $parent]} {
        return [dict get $top_nets $parent]
    }
    return "xdut.$parent"
}

proc Voltage {node} {
    if {$node eq "0"} {
        return 0
    }
    return "v($node)"
}

# ------------------------------------------------------------------------------
# Devices by their nets
# ------------------------------------------------------------------------------

# Extraction renames devices, so every device is found by the nets of its pins.
set classes {
    m1     hf_match   {d y g x s vss}
    mp     hf_match   {d y s vdd}
    m2     hf_cancel  {d z g x s vss}
    m3     hf_cancel  {d vdd s z}
    bleed  hf_cancel  {d z b vdd}
    m4     hf_outbuf  {d vdd s rfout}
    m5     hf_outbuf  {d rfout s vss}
}

set devices {}
foreach {class block pins} $classes {
    set schematic [file join [pwd] ip $block.spice]
    if {[catch {hfmeas::netlist::checked $netlist $schematic $block $pins} names]} {
        Fail "$class: $names"
    }
    if {[llength $names] == 0} {
        Fail "$class: no device of $block has the nets $pins"
    }
    set cell [dict get $cells $block]
    set index 0
    foreach name $names {
        set element [Element $cell $name]
        if {[llength [dict get $element nets]] != 4} {
            Fail "$class: $name has [llength [dict get $element nets]] nets"
        }
        set model [dict get $element model]
        set path "xdut.[dict get $cell instance].[dict get $element name]"
        if {[string index [dict get $element name] 0] eq "x"} {
            append path ".m$model"
        }
        # Extraction writes the diffusions in either order, so each device
        # is turned to put its class's drain net first.
        set nets [dict get $element nets]
        if {[lindex $nets 0] ne [dict get $pins d]} {
            set nets [lreplace $nets 0 2 [lindex $nets 2] [lindex $nets 1] [lindex $nets 0]]
        }
        set key "${class}_$index"
        dict set devices $key [dict create class $class block $block path $path \
            model $model params [dict get $element params] \
            nodes [lmap net $nets {Node $block $net}]]
        incr index
    }
}

proc Members {class} {
    global devices
    return [dict keys [dict filter $devices script {key value} {
        expr {[dict get $value class] eq $class}
    }]]
}

# ------------------------------------------------------------------------------
# Feedback resistor
# ------------------------------------------------------------------------------

# The kit's res_high_po is a head and a body resistor in series, so both are
# read. Every resistor between x and y is taken in parallel.
set feedback {}
foreach element [dict get [dict get $cells hf_match] elements] {
    set nets [lrange [dict get $element nets] 0 1]
    if {[lsort $nets] ne {x y}} {
        continue
    }
    set model [dict get $element model]
    set path "xdut.[dict get [dict get $cells hf_match] instance].[dict get $element name]"
    if {[string match r* [dict get $element name]]} {
        lappend feedback [list "@r.$path\[resistance\]"]
    } elseif {[regexp {res_high_po_[0-9]p[0-9]+$} $model]} {
        # the kit's fixed-width cells wrap the resistor once more
        lappend feedback [list "@r.$path.x0.rhead\[resistance\]" "@r.$path.x0.rbody\[resistance\]"]
    } elseif {[string match *res_high_po* $model]} {
        lappend feedback [list "@r.$path.rhead\[resistance\]" "@r.$path.rbody\[resistance\]"]
    } elseif {[string match *res* $model]} {
        Fail "feedback resistor [dict get $element name]: no rule to read the resistance of $model"
    }
}
if {[llength $feedback] == 0} {
    Fail "no resistor between x and y in hf_match"
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

set spiceinit [open [file join $folder .spiceinit] w]
puts $spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue"
close $spiceinit

proc Run {name text} {
    global folder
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
        Fail "ngspice on $name.sp failed ($message), see $log"
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp -nocase {error|aborted|singular|too small|not available|no such} $line]} {
            Fail "ngspice on $name.sp: [string trim $line] (see $log)"
        }
    }
}

proc Plot {file} {
    global folder
    if {[catch {hfmeas::raw::plot [hfmeas::raw::read [file join $folder $file]] *} plot]} {
        Fail $plot
    }
    return $plot
}

# ngspice drops a control line of some 16,000 characters without a word, so
# long lists of vectors are written 100 to a raw file.
proc Writes {stem names} {
    set lines {}
    set index 0
    for {set first 0} {$first < [llength $names]} {incr first 100} {
        lappend lines "write ${stem}_$index.raw [join [lrange $names $first [expr {$first + 99}]]]"
        incr index
    }
    return $lines
}

proc Merged {stem names} {
    set plot [Plot ${stem}_0.raw]
    set count [expr {([llength $names] + 99) / 100}]
    for {set index 1} {$index < $count} {incr index} {
        set part [Plot ${stem}_$index.raw]
        dict set plot data  [dict merge [dict get $plot data] [dict get $part data]]
        dict set plot names [concat [dict get $plot names] [dict get $part names]]
    }
    return $plot
}

# A saved node voltage keeps its type, and ngspice names it v(NAME) on write.
proc Value {plot name} {
    foreach candidate [list $name "v($name)"] {
        if {![catch {hfmeas::raw::vector $plot $candidate} values]} {
            set value [lindex $values 0]
            if {[llength $value] == 2} {
                return $value
            }
            if {![hfmeas::is_finite $value]} {
                Fail "$name is '$value' in [dict get $plot plotname]"
            }
            return $value
        }
    }
    Fail "no value $name in [dict get $plot plotname]"
}

proc Bench {title} {
    global header netlist top source_ohm load_ohm
    return [join [list $title \
        ".include $header" \
        ".include $netlist" \
        ".include $top" \
        "" \
        "Vdd     vdd 0 {vdd}" \
        "Vs      src 0 dc 0 ac 1" \
        "Rs      src rfin $source_ohm noisy=0" \
        "xdut    rfin rfout vdd 0 hf_lna" \
        "Cl      rfout 0 0.5p" \
        "Rl      rfout 0 $load_ohm" \
        ""] \n]
}

# ------------------------------------------------------------------------------
# Amplifier: operating point, signal and noise at 900 MHz
# ------------------------------------------------------------------------------

set bleed_nodes [dict get [dict get $devices bleed_0] nodes]
set m3_nodes    [dict get [dict get $devices m3_0] nodes]
set m4_nodes    [dict get [dict get $devices m4_0] nodes]
set m5_nodes    [dict get [dict get $devices m5_0] nodes]
set mp_nodes    [dict get [dict get $devices mp_0] nodes]

# operating point
set saved {}
set control {".control" "op"}
dict for {key device} $devices {
    foreach quantity {gm gds gmbs id vdsat} {
        lappend control "let ${key}_$quantity = @m.[dict get $device path]\[$quantity\]"
        lappend saved ${key}_$quantity
    }
    foreach pin {d g s b} node [dict get $device nodes] {
        if {$node ne "0"} {
            lappend control "let ${key}_v$pin = [Voltage $node]"
            lappend saved ${key}_v$pin
        }
    }
}
set index 0
foreach part $feedback {
    lappend control "let rf_$index = [join $part { + }]"
    lappend saved rf_$index
    incr index
}
lappend control {*}[Writes op $saved]
set op_names $saved

# signal at 900 MHz
lappend control \
    "ac lin 1 $frequency $frequency" \
    "let signal_x = [Voltage [Node hf_match x]]" \
    "let signal_y = [Voltage [Node hf_match y]]" \
    "let signal_g3 = [Voltage [lindex $m3_nodes 1]]" \
    "write ac.raw signal_x signal_y signal_g3"

# The lines' own noise is read at each gate. M3 and M4 are AC-coupled, so
# their lines are read across the coupling capacitor.
set lines [dict create \
    vbp   [Voltage [lindex $mp_nodes 1]] \
    gb    [Voltage [lindex $bleed_nodes 1]] \
    g3    "v([lindex $m3_nodes 1],[Node hf_cancel y])" \
    g4    "v([lindex $m4_nodes 1],[Node hf_outbuf z])" \
    g5    [Voltage [lindex $m5_nodes 1]]]
lappend control \
    "noise v(rfout) Vs lin $band_points $band_low $band_high 1" \
    "setplot noise1" \
    "write band.raw all" \
    "noise v(rfout) Vs lin 1 $frequency $frequency 1" \
    "write noise.raw inoise_spectrum onoise_spectrum"
dict for {line output} $lines {
    lappend control \
        "noise $output Vs lin 1 $frequency $frequency 1" \
        "write line_$line.raw onoise_spectrum"
}
lappend control ".endc" ".end"

Run amplifier "[Bench {haulfront noise budget, amplifier}][join $control \n]\n"

set op [Merged op $op_names]

# sums and terminal voltages

proc Sum {class quantity} {
    global op
    set total 0.0
    foreach key [Members $class] {
        set total [expr {$total + abs([Value $op ${key}_$quantity])}]
    }
    return $total
}

proc Terminal {key pin} {
    global op devices
    set node [lindex [dict get [dict get $devices $key] nodes] [lsearch {d g s b} $pin]]
    if {$node eq "0"} {
        return 0.0
    }
    return [Value $op ${key}_v$pin]
}

# ------------------------------------------------------------------------------
# Gamma of each device from a run of that device alone
# ------------------------------------------------------------------------------

# devices grouped by parameters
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

# Gate and drain sit on ideal sources and the drain current is read through a
# unity transresistance, so gamma holds flicker and series-resistance noise too.
set circuit {}
set control {".control" "op"}
set saved {}
set index 0
dict for {signature group} $groups {
    set key   [dict get $group key]
    set model [dict get [dict get $devices $key] model]
    set vs    [Terminal $key s]
    set vgs   [expr {[Terminal $key g] - $vs}]
    set vds   [expr {[Terminal $key d] - $vs}]
    set vbs   [expr {[Terminal $key b] - $vs}]
    lappend circuit \
        "Vg$index  g$index 0 dc $vgs ac 1" \
        "Vd$index  d$index 0 dc $vds" \
        "Vb$index  b$index 0 dc $vbs" \
        "Xone$index d$index g$index 0 b$index $model [dict get [dict get $devices $key] params]" \
        "Hsense$index sense$index 0 Vd$index 1"
    lappend control "let one${index}_gm = @m.xone$index.m$model\[gm\]"
    lappend saved one${index}_gm
    dict set groups $signature index $index
    incr index
}
lappend control {*}[Writes gamma_op $saved]
set gamma_names $saved
dict for {signature group} $groups {
    set index [dict get $group index]
    lappend control \
        "noise v(sense$index) Vg$index lin 1 $frequency $frequency 1" \
        "write gamma_$index.raw onoise_spectrum"
}
lappend control ".endc" ".end"
Run gamma [join [concat {{haulfront noise budget, one device at a time}} \
    [list ".include $header"] {""} $circuit {""} $control] \n]\n

# gamma per group
set gamma_op [Merged gamma_op $gamma_names]
dict for {signature group} $groups {
    set index   [dict get $group index]
    set density [Value [Plot gamma_$index.raw] onoise_spectrum]
    set gm      [Value $gamma_op one${index}_gm]
    if {$gm <= 0.0} {
        Fail "one-device run $index has gm $gm"
    }
    set gamma [expr {$density ** 2 / (4.0 * $boltzmann * $device_k * $gm)}]
    foreach key [dict get $group members] {
        dict set devices $key gamma $gamma
    }
}

# gamma gm summed over a class
proc Excess {class} {
    global devices op
    set total 0.0
    foreach key [Members $class] {
        set total [expr {$total + [dict get $devices $key gamma] * [Value $op ${key}_gm]}]
    }
    return $total
}

proc Gamma {class} {
    return [expr {[Excess $class] / [Sum $class gm]}]
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

set gm1  [Sum m1 gm]
set gmp  [Sum mp gm]
set gm2  [Sum m2 gm]
set gm3  [Sum m3 gm]
set gm4  [Sum m4 gm]
set gm5  [Sum m5 gm]
set gmb  [Sum bleed gm]
set go   [expr {[Sum m1 gds] + [Sum mp gds]}]

set conductance 0.0
for {set index 0} {$index < [llength $feedback]} {incr index} {
    set conductance [expr {$conductance + 1.0 / [Value $op rf_$index]}]
}
set rf [expr {1.0 / $conductance}]

# The bleed's degeneration is read from the drop across it, since its
# source node carries nothing else.
set bleed_current [Sum bleed id]
set bleed_drop [expr {abs([Terminal bleed_0 b] - [Terminal bleed_0 s])}]
set rsb [expr {$bleed_drop / $bleed_current}]
set bleed_g [expr {$gmb + [Sum bleed gmbs] + [Sum bleed gds]}]
set bleed_loop [expr {1.0 + $bleed_g * $rsb}]

# Followers whose body is not at their source add gmbs to their node.
proc BodyLoad {class} {
    global devices op
    set total 0.0
    foreach key [Members $class] {
        lassign [dict get [dict get $devices $key] nodes] drain gate source body
        if {$body ne $source} {
            set total [expr {$total + [Value $op ${key}_gmbs]}]
        }
    }
    return $total
}
set gz [expr {$gm3 + [BodyLoad m3] + [Sum m2 gds] + [Sum m3 gds] \
    + [Sum bleed gds] / $bleed_loop}]

# ------------------------------------------------------------------------------
# Node equations at x and y
# ------------------------------------------------------------------------------

foreach {name value} [list gm1 $gm1 gmp $gmp gm2 $gm2 gm3 $gm3 gm4 $gm4 gm5 $gm5 \
        "bleed gm" $gmb "bleed current" $bleed_current "feedback resistance" $rf] {
    if {$value <= 0.0} {
        Fail "$name is $value at the operating point"
    }
}

set gs [expr {1.0 / $source_ohm}]
set gf [expr {1.0 / $rf}]
set det [expr {$gs * $gf + ($gs + $gf) * $go + $gf * $gm1}]

set signal   [expr {$gs * ($gm3 * ($gm1 - $gf) + $gm2 * ($gf + $go)) / $det}]
set residue  [expr {($gm3 * ($gs + $gf) - $gm2 * $gf) / $det}]
set resistor [expr {($gm3 * ($gs + $gm1) + $gm2 * $go) / $det}]
set gain_xy  [expr {(1.0 - $gm1 * $rf) / (1.0 + $go * $rf)}]

# signal current into z at 900 MHz
set ac [Plot ac.raw]
set current [hfmeas::csub [hfmeas::cscale [Value $ac signal_g3] $gm3] \
                          [hfmeas::cscale [Value $ac signal_x] $gm2]]
set signal_ac [hfmeas::cabs $current]
set loss [expr {($signal / $signal_ac) ** 2}]
set gain_xy_ac [expr {-[hfmeas::cabs [hfmeas::cdiv [Value $ac signal_y] [Value $ac signal_x]]]}]

# ------------------------------------------------------------------------------
# Noise factor
# ------------------------------------------------------------------------------

set ratio [expr {$device_k / $reference_k}]
set scale [expr {$ratio / ($source_ohm * $signal ** 2)}]
set refer [expr {($gz / $gm4) ** 2}]

proc Line {name} {
    global boltzmann reference_k source_ohm signal
    set density [Value [Plot line_$name.raw] onoise_spectrum]
    return [expr {$density ** 2 / (4.0 * $boltzmann * $reference_k * $source_ohm * $signal ** 2)}]
}

# terms
set f_rf    [expr {$scale * $gf * $resistor ** 2}]
set f_m1    [expr {$scale * ([Excess m1] + [Excess mp]) * $residue ** 2}]
set f_m2    [expr {$loss * $scale * [Excess m2]}]
set f_m3    [expr {$loss * $scale * [Excess m3]}]
set f_bleed [expr {$loss * $scale * ([Excess bleed] + $bleed_g ** 2 * $rsb) / $bleed_loop ** 2}]
set f_out   [expr {$loss * $scale * ([Excess m4] + [Excess m5] + 1.0 / $load_ohm) * $refer}]
set f_bias  [expr {[Line vbp] * ($gmp * $residue) ** 2 \
    + $loss * ([Line gb] * ($gmb / $bleed_loop) ** 2 + [Line g3] * $gm3 ** 2 \
               + [Line g4] * $gz ** 2 + [Line g5] * $gm5 ** 2 * $refer)}]

set factor [expr {1.0 + $f_rf + $f_m1 + $f_m2 + $f_m3 + $f_bleed + $f_out + $f_bias}]
set nf_budget [expr {10.0 * log10($factor)}]
if {[catch {hfmeas::nf_db [Value [Plot noise.raw] inoise_spectrum] $source_ohm} nf_sim]} {
    Fail $nf_sim
}

# ------------------------------------------------------------------------------
# Gate resistance
# ------------------------------------------------------------------------------

# Capacitance-only extraction leaves the gate poly out, so each wide device's
# gate resistance is taken from the finger width, finger count and contacted
# ends that its layout script prints, and its noise is added to .noise here.
# A voltage 4kT Rg at the gate gives gm Rg / gamma times the channel noise that
# the device already puts at the output.
set gate_names {
    m1    {hf_match  xm1}
    mp    {hf_match  xmp}
    m2    {hf_cancel xm2}
    m3    {hf_cancel xm3}
    bleed {hf_cancel xmb}
    m4    {hf_outbuf xm4}
    m5    {hf_outbuf xm5}
}

set gate_ohm [dict create]
dict for {class place} $gate_names {
    lassign $place block name
    if {[catch {hfmeas::layout::gates [file join [pwd] build layout $block.log]} drawn]} {
        Fail "$drawn (run make layout)"
    }
    if {![dict exists $drawn $name]} {
        Fail "the layout log of $block prints no gate line for $name"
    }
    lassign [dict get $drawn $name] fingers width length ends
    set pins [lindex $classes [expr {[lsearch -exact $classes $class] + 2}]]
    if {[catch {hfmeas::netlist::width $netlist $block $pins} total]} {
        Fail "$class: $total"
    }
    if {abs($fingers * $width - $total) > 0.01 * $total} {
        Fail "$name in the layout log has $fingers fingers of $width um, against $total um in the netlist"
    }
    dict set gate_ohm $class [hfmeas::layout::gate_ohm $fingers $width $length $ends]
}

# output noise of each class over the band
set band [Plot band.raw]
set inputs  [hfmeas::raw::vector $band inoise_spectrum]
set outputs [hfmeas::raw::vector $band onoise_spectrum]
set added [lrepeat [llength $inputs] 0.0]
dict for {class ohm} $gate_ohm {
    set weight [expr {[Sum $class gm] * $ohm / [Gamma $class]}]
    foreach key [Members $class] {
        set vector [string tolower "onoise.m.[dict get [dict get $devices $key] path]"]
        if {[catch {hfmeas::raw::vector $band $vector} spectrum]} {
            Fail $spectrum
        }
        set added [lmap sum $added density $spectrum {expr {$sum + $weight * $density ** 2}}]
    }
}
set nf_band {}
set nf_gate {}
foreach input $inputs output $outputs extra $added {
    set gain2 [expr {($output / $input) ** 2}]
    lappend nf_band [hfmeas::nf_db $input $source_ohm]
    lappend nf_gate [hfmeas::nf_db [expr {sqrt($input ** 2 + $extra / $gain2)}] $source_ohm]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# all checked before any is printed
set figures [list \
    nf_budget_db $nf_budget \
    nf_sim_db    $nf_sim \
    error_db     [expr {abs($nf_budget - $nf_sim)}] \
    f_rf         $f_rf \
    f_m1         $f_m1 \
    f_m2         $f_m2 \
    f_m3         $f_m3 \
    f_bleed      $f_bleed \
    f_out        $f_out \
    f_bias       $f_bias \
    loss         $loss \
    signal_ms    [expr {1e3 * $signal}] \
    signal_ac_ms [expr {1e3 * $signal_ac}] \
    gain_xy      $gain_xy \
    gain_xy_ac   $gain_xy_ac \
    rf_ohm       $rf \
    rsb_ohm      $rsb \
    gm1_ms       [expr {1e3 * $gm1}] \
    gm2_ms       [expr {1e3 * $gm2}] \
    gm3_ms       [expr {1e3 * $gm3}] \
    gm4_ms       [expr {1e3 * $gm4}] \
    gz_ms        [expr {1e3 * $gz}] \
    bleed_ms     [expr {1e3 * $gmb / $bleed_loop}] \
    gamma_m1     [Gamma m1] \
    gamma_mp     [Gamma mp] \
    gamma_m2     [Gamma m2] \
    gamma_m3     [Gamma m3] \
    gamma_bleed  [Gamma bleed] \
    gamma_m4     [Gamma m4] \
    gamma_m5     [Gamma m5]]
# M2 headroom, the least drain-source voltage above saturation over its fingers
set margins {}
foreach key [Members m2] {
    lappend margins [expr {[Terminal $key d] - [Terminal $key s] - [Value $op ${key}_vdsat]}]
}
lappend figures m2_margin_v [lindex [hfmeas::worst min $margins] 0]

lappend figures \
    nf_band_max_db [lindex [hfmeas::worst max $nf_band] 0] \
    nf_gate_max_db [lindex [hfmeas::worst max $nf_gate] 0]
dict for {class ohm} $gate_ohm {
    lappend figures rg_${class}_ohm $ohm
}

foreach {name value} $figures {
    if {![hfmeas::is_finite $value]} {
        Fail "$name is '$value'"
    }
}
foreach {name value} $figures {
    hfmeas::emit $name $value
}
