# ------------------------------------------------------------------------------
# model.tcl   Verilog-A model fitted at the corner and run
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas
source [file join [pwd] benches include amplifier.tcl]

proc Fail {message} {
    puts stderr "model: $message"
    exit 1
}

# run environment
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        Fail "$name is not set"
    }
}
set folder  [file normalize $env(SIGNOFF_DIR)]
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set top     [file normalize [file join [pwd] ip hf_lna.spice]]
set osdi    [file normalize [file join [pwd] build hf_lna.osdi]]
foreach path [list $header $netlist $top] {
    if {![file isfile $path]} {
        Fail "no file $path"
    }
}
if {![file isfile $osdi]} {
    Fail "no compiled model $osdi (make model)"
}
foreach name {SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![string is double -strict $env($name)]} {
        Fail "$name '$env($name)' is not a number"
    }
}

# testbench values
set temperature $env(SIGNOFF_TEMP)
set supply      $env(SIGNOFF_VDD)
set device_k    [expr {$temperature + 273.15}]
set frequency   0.9e9
set spacing     10e6
set source_ohm  50.0
set load_ohm    1000.0
set load_farad  0.5e-12

# Compression levels as source EMF. The higher ones reach M5's saturation at
# the slow corners and are left out of the fit there.
set levels      {0.012 0.024 0.036 0.048 0.060}
set least_fit   3

# A tone starts on the settled operating point, so 10 ns covers the input
# network and 27 periods are taken after it.
set settle      10e-9
set periods     27
set tone_step   5e-12

# two-tone on the model, each tone this far below the fitted intercept
set backoff_db  35.0

# ------------------------------------------------------------------------------
# Amplifier devices and nets
# ------------------------------------------------------------------------------

if {[catch {hfmeas::amplifier::read $netlist $top [file join [pwd] ip]} amplifier]} {
    Fail $amplifier
}
set devices [dict get $amplifier devices]

# The model keeps x, y, z and rfout, with every other net at AC ground.
# The gates of M3, M4 and the bleed follow y, z and x through their coupling
# capacitors.
set bleed_gate [lindex [dict get $devices bleed_0 nodes] 1]
set followers [list [hfmeas::amplifier::node $amplifier hf_cancel g3] y \
    [hfmeas::amplifier::node $amplifier hf_outbuf g4] z $bleed_gate x]

proc ModelNode {node} {
    global followers
    if {$node in {rfin rfout}} {
        return $node
    }
    if {[regexp {^xdut\.(x|y|z)$} $node -> net]} {
        return $net
    }
    if {[dict exists $followers $node]} {
        return [dict get $followers $node]
    }
    return gnd
}

proc Number {text where} {
    set suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnumk]?)$} $text -> number suffix]
            && [string is double -strict $number]} {
        if {$suffix eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $suffixes [string tolower $suffix]]}]
    }
    Fail "$where: '$text' is not a value"
}

# Every capacitor of the netlist, as {node node farads} for plain ones and
# {node node vector path} for the kit's MIM capacitors and for the junction
# capacitance of its diodes, both read at the operating point.
set plain {}
set mims  {}
set junctions {}
set diodes {}
dict for {block cell} [dict get $amplifier cells] {
    foreach element [dict get $cell elements] {
        set name  [dict get $element name]
        set nets  [dict get $element nets]
        set model [dict get $element model]
        if {[string index $name 0] eq "c"} {
            set value [Number [lindex [dict get $element params] 0] "$block $name"]
            lappend plain [list {*}[lmap net [lrange $nets 0 1] {
                hfmeas::amplifier::node $amplifier $block $net}] $value]
        } elseif {[string match *cap_mim* $model]} {
            # ngspice passes an instance's m to the capacitor inside
            set vector mim_[llength $mims]
            set path "[hfmeas::amplifier::path $amplifier $block $name].c1"
            lappend mims [list {*}[lmap net [lrange $nets 0 1] {
                hfmeas::amplifier::node $amplifier $block $net}] $vector $path]
        } elseif {[string match *diode* $model]} {
            lappend diodes [list $block $element]
            set vector junction_[llength $junctions]
            set path "[hfmeas::amplifier::path $amplifier $block $name].d$model"
            lappend junctions [list {*}[lmap net [lrange $nets 0 1] {
                hfmeas::amplifier::node $amplifier $block $net}] $vector $path]
        }
    }
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

Spiceinit

proc Vector {plot name} {
    if {[catch {hfmeas::raw::vector $plot $name} values]} {
        Fail $values
    }
    return $values
}

proc Transistors {title source control} {
    global header netlist top source_ohm load_ohm load_farad
    return [join [concat [list $title \
        ".include $header" \
        ".include $netlist" \
        [Top] \
        "" \
        "Vdd     vdd 0 {vdd}" \
        "Ven     drive 0 {vdd}" \
        "Ren     drive en 1k" \
        "Vs      src 0 $source" \
        "Rs      src rfin $source_ohm noisy=0" \
        "xdut    rfin rfout en vdd 0 0 hf_lna" \
        "Cl      rfout 0 $load_farad" \
        "Rl      rfout 0 $load_ohm" \
        "" ".control"] $control {.endc .end}] \n]\n
}

# The model needs no kit, so its decks set the corner's temperature themselves.
proc Model {title parameters source control} {
    global osdi temperature supply source_ohm load_ohm load_farad
    set lines [list $title ".temp $temperature" ".model hfmodel hf_lna"]
    dict for {name value} $parameters {
        lappend lines [format "+ %-6s = %.10g" $name $value]
    }
    return [join [concat $lines [list "" \
        "Vdd     vdd 0 $supply" \
        "Vs      src 0 $source" \
        "Rs      src rfin $source_ohm noisy=0" \
        "N1      rfin rfout vdd 0 hfmodel" \
        "Cl      rfout 0 $load_farad" \
        "Rl      rfout 0 $load_ohm" \
        "" ".control" "pre_osdi $osdi"] $control {.endc .end}] \n]\n
}

# ------------------------------------------------------------------------------
# Transistors: operating point, gain and noise at 900 MHz
# ------------------------------------------------------------------------------

set quantities {gm gds gmbs id vdsat cgs cgd cgb cgso cgdo capbd capbs}
if {[catch {hfmeas::amplifier::op_control $amplifier op $quantities} setup]} {
    Fail $setup
}
lassign $setup op_lines op_names

set extra_lines {"let supply_a = -i(vdd)" "settype notype supply_a" "let node_x = v(xdut.x)" "let node_z = v(xdut.z)" \
    "let node_rfout = v(rfout)"}
set extra_names {supply_a node_x node_z node_rfout}
foreach mim $mims {
    lassign $mim a b vector path
    lappend extra_lines "let $vector = @c.$path\[capacitance\]"
    lappend extra_names $vector
}
foreach junction $junctions {
    lassign $junction a b vector path
    lappend extra_lines "let $vector = @d.$path\[cd\]"
    lappend extra_names $vector
}
lappend extra_lines {*}[hfmeas::amplifier::writes extra $extra_names]

Run transistors [Transistors {haulfront model bench, transistors} "dc 0 ac 1" [concat \
    op $op_lines $extra_lines \
    [list "ac lin 1 $frequency $frequency" "write gain.raw v(rfin) v(rfout)" \
          "noise v(rfout) Vs lin 1 $frequency $frequency 1" "write noise.raw inoise_spectrum"]]]

if {[catch {hfmeas::amplifier::op_read $folder op $op_names} op]} {
    Fail $op
}
if {[catch {hfmeas::amplifier::op_read $folder extra $extra_names} extra]} {
    Fail $extra
}

proc Gain {file} {
    set plot [Plot $file]
    set port [lindex [Vector $plot v(rfin)] 0]
    set out  [lindex [Vector $plot v(rfout)] 0]
    return [hfmeas::db20 [hfmeas::cabs [hfmeas::cdiv $out $port]]]
}

proc NoiseFigure {file} {
    global source_ohm
    set density [lindex [Vector [Plot $file] inoise_spectrum] 0]
    if {[catch {hfmeas::nf_db $density $source_ohm} nf]} {
        Fail $nf
    }
    return $nf
}

set gain_transistors [Gain gain.raw]

# ------------------------------------------------------------------------------
# Loading of the ESD pair at rfin
# ------------------------------------------------------------------------------

# The diodes of the netlist alone, rfin on an AC source at its own 0 V and
# the rails on their supplies, read at 900 MHz.
set esd_lines [list "haulfront model bench, ESD pair" ".include $header" "" \
    "Vdd     vdd 0 {vdd}" "Vpad    pad 0 dc 0 ac 1"]
foreach diode $diodes {
    lassign $diode block element
    set nets {}
    foreach net [lrange [dict get $element nets] 0 1] {
        set rails {rfin pad vdd vdd vss 0 vss_in 0}
        if {![dict exists $rails $net]} {
            Fail "[dict get $element name] of $block sits on $net, not between rfin and a rail"
        }
        lappend nets [dict get $rails $net]
    }
    lappend esd_lines "[dict get $element name] $nets [dict get $element model] [dict get $element params]"
}
if {[llength $diodes] == 0} {
    Fail "no diode at rfin in the netlist"
}
lappend esd_lines "" ".control" "ac lin 1 $frequency $frequency" \
    "let esd_farad = imag(-i(Vpad)) / (2 * pi * $frequency)" "write esd.raw esd_farad" ".endc" ".end"
Run esd "[join $esd_lines \n]\n"
# An AC plot keeps every vector complex, so the real part is taken.
set esd_farad [lindex [Vector [Plot esd.raw] esd_farad] 0 0]
set nf_transistors   [NoiseFigure noise.raw]

# ------------------------------------------------------------------------------
# Gamma of each device alone
# ------------------------------------------------------------------------------

set gammas [Gammas $header $frequency $device_k]

proc Excess {class} {
    global gammas op
    set total 0.0
    foreach key [Members $class] {
        set total [expr {$total + [dict get $gammas $key] * abs([dict get $op ${key}_gm])}]
    }
    return $total
}

# ------------------------------------------------------------------------------
# Small-signal values
# ------------------------------------------------------------------------------

set rf_conductance 0.0
foreach name [dict keys $op rf_*] {
    set rf_conductance [expr {$rf_conductance + 1.0 / [dict get $op $name]}]
}
if {$rf_conductance <= 0.0} {
    Fail "no feedback resistance at the operating point"
}

set parameters [dict create \
    rf    [expr {1.0 / $rf_conductance}] \
    gm1   [Sum m1 gm] \
    gds1  [Sum m1 gds] \
    gdsp  [Sum mp gds] \
    gm2   [Sum m2 gm] \
    gds2  [Sum m2 gds] \
    gm3   [Sum m3 gm] \
    gs3   [expr {[Sum m3 gds] + [BodyLoad m3]}] \
    gmb   [Sum bleed gm] \
    gbz   [Sum bleed gds] \
    gm4   [Sum m4 gm] \
    gds4  [expr {[Sum m4 gds] + [BodyLoad m4]}] \
    gds5  [Sum m5 gds] \
    n1    [Excess m1] \
    np    [Excess mp] \
    n2    [Excess m2] \
    n3    [Excess m3] \
    nb    [Excess bleed] \
    n4    [Excess m4] \
    n5    [Excess m5] \
    vx0   [dict get $extra node_x] \
    vz0   [dict get $extra node_z] \
    vo0   [dict get $extra node_rfout] \
    id1   [Sum m1 id] \
    id2   [Sum m2 id] \
    id4   [Sum m4 id] \
    id5   [Sum m5 id] \
    idd   [dict get $extra supply_a]]

# ------------------------------------------------------------------------------
# Capacitances
# ------------------------------------------------------------------------------

# Device capacitances from the operating point, BSIM4's intrinsic values with
# the overlaps added, between the device's own nodes.
set caps $plain
dict for {key device} $devices {
    lassign [dict get $device nodes] drain gate source body
    set cgs [expr {-[dict get $op ${key}_cgs] + [dict get $op ${key}_cgso]}]
    set cgd [expr {-[dict get $op ${key}_cgd] + [dict get $op ${key}_cgdo]}]
    set cgb [expr {-[dict get $op ${key}_cgb]}]
    lappend caps [list $gate $source $cgs] [list $gate $drain $cgd] [list $gate $body $cgb] \
        [list $drain $body [dict get $op ${key}_capbd]] [list $source $body [dict get $op ${key}_capbs]]
}
foreach mim [concat $mims $junctions] {
    lassign $mim a b vector
    lappend caps [list $a $b [dict get $extra $vector]]
}

# Coupling of y and z to the follower gates: the series capacitance against
# the gate's capacitance to AC ground. The gate's capacitance to its own
# follower's output is bootstrapped and left out of the ratio.
foreach {gate source} $followers {
    set series 0.0
    set shunt  0.0
    foreach cap $caps {
        lassign $cap a b value
        if {$a ne $gate && $b ne $gate} {
            continue
        }
        set other [ModelNode [expr {$a eq $gate ? $b : $a}]]
        if {$other eq $source && $a ne $b} {
            set series [expr {$series + $value}]
        } elseif {$other eq "gnd"} {
            set shunt [expr {$shunt + $value}]
        }
    }
    if {$series <= 0.0} {
        Fail "no coupling capacitance from $source to $gate"
    }
    dict set coupling $source [expr {$series / ($series + $shunt)}]
}
dict set parameters ag3 [dict get $coupling y]
dict set parameters ag4 [dict get $coupling z]
dict set parameters agb [dict get $coupling x]

# each capacitance between two model nodes
set pairs {
    {rfin x} cin  {gnd rfin} cr  {gnd x} cx  {x y} cxy  {x z} cxz  {gnd y} cy
    {y z} cyz  {gnd z} cz  {rfout z} czo  {gnd rfout} co
}
dict for {pair name} $pairs {
    dict set parameters $name 0.0
}
set folded 0.0
foreach cap $caps {
    lassign $cap a b value
    set pair [lsort [list [ModelNode $a] [ModelNode $b]]]
    if {[lindex $pair 0] eq [lindex $pair 1]} {
        continue
    }
    if {[dict exists $pairs $pair]} {
        set name [dict get $pairs $pair]
        dict set parameters $name [expr {[dict get $parameters $name] + $value}]
        continue
    }
    # a pair that the model has no element for goes to ground at both ends
    set folded [expr {$folded + $value}]
    foreach end $pair {
        if {$end ne "gnd"} {
            set name [dict get $pairs [lsort [list gnd $end]]]
            dict set parameters $name [expr {[dict get $parameters $name] + $value}]
        }
    }
}
if {[dict get $parameters cin] <= 0.0} {
    Fail "no input coupling capacitance between rfin and x"
}

dict for {name value} $parameters {
    if {![hfmeas::is_finite $value]} {
        Fail "model parameter $name is '$value'"
    }
}

# ------------------------------------------------------------------------------
# Compression of the transistors against the source EMF
# ------------------------------------------------------------------------------

set stop [expr {$settle + $periods / $frequency}]

proc ToneControl {stem levels} {
    global frequency tone_step stop
    set control {}
    set index 0
    foreach level $levels {
        lappend control \
            "alter @vs\[sin\] = \[ 0 $level $frequency \]" \
            "tran $tone_step $stop 0 $tone_step" \
            "write ${stem}_$index.raw v(rfout)"
        incr index
    }
    return $control
}

# Fundamental at rfout and least rfout over the window at each level
proc Tones {stem levels} {
    global settle stop frequency
    set fundamentals {}
    set lows {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        set plot [Plot ${stem}_$index.raw]
        set time [hfmeas::raw::scale $plot]
        set output [Vector $plot v(rfout)]
        if {abs([lindex $time end] - $stop) > 1e-12} {
            Fail "${stem}_$index.raw ends at [lindex $time end] s, not at $stop s"
        }
        if {[catch {hfmeas::fourier $time $output $frequency $settle $stop} component]} {
            Fail $component
        }
        lappend fundamentals $component
        set low Inf
        foreach t $time v $output {
            if {$t >= $settle && $v < $low} {
                set low $v
            }
        }
        lappend lows $low
    }
    return [list $fundamentals $lows]
}

Run compression [Transistors {haulfront model bench, compression} \
    "dc 0 sin(0 [lindex $levels 0] $frequency)" \
    [concat {{option reltol=1e-5}} [ToneControl tone $levels]]]
lassign [Tones tone $levels] fundamentals lows

# Only levels that keep rfout above M5's saturation voltage are fitted.
set saturation 0.0
foreach key [Members m5] {
    set saturation [expr {max($saturation, [dict get $op ${key}_vdsat])}]
}
set fit_levels {}
set fit_fundamentals {}
foreach level $levels fundamental $fundamentals low $lows {
    if {$low > $saturation} {
        lappend fit_levels $level
        lappend fit_fundamentals $fundamental
    }
}
if {[llength $fit_levels] < $least_fit} {
    Fail "only [llength $fit_levels] of [llength $levels] levels keep rfout above M5's VDSsat ($saturation V), lows $lows"
}
if {[catch {
    lassign [hfmeas::phasor_compression_fit $fit_levels $fit_fundamentals] a1 a3
    set iip3_fit     [hfmeas::iip3_emf_dbm [hfmeas::cabs $a1] [hfmeas::cabs $a3] $source_ohm]
    set fit_residual [hfmeas::phasor_residual_db $fit_levels $fit_fundamentals $a1 $a3]
    set fit_top      [hfmeas::available_dbm [lindex $fit_levels end] $source_ohm]
} message]} {
    Fail $message
}
set ratio [hfmeas::cdiv $a3 $a1]

# ------------------------------------------------------------------------------
# Cubic term of the model
# ------------------------------------------------------------------------------

# The model's compression is run at the same levels with a trial cubic. At
# these levels it is linear in the cubic, so the trial is scaled by the
# magnitude of a3/a1 on the transistors over that on the model, with the sign
# that brings the two phases closer. The trial is held to a tenth of gm4 at
# 0.1 V, because a cubic that outgrows gm4 runs the model away.
set trial [expr {-10.0 * [dict get $parameters gm4]}]
dict set parameters k3 $trial
Run model_compression [Model {haulfront model bench, model compression} $parameters \
    "dc 0 sin(0 [lindex $fit_levels 0] $frequency)" \
    [concat {{option reltol=1e-6}} [ToneControl model_tone $fit_levels]]]
lassign [Tones model_tone $fit_levels] model_fundamentals
if {[catch {hfmeas::phasor_compression_fit $fit_levels $model_fundamentals} model_fit]} {
    Fail $model_fit
}
set model_ratio [hfmeas::cdiv {*}[lreverse $model_fit]]
if {[hfmeas::cabs $model_ratio] == 0.0} {
    Fail "the trial cubic does not compress the model"
}
set sign [expr {[lindex [hfmeas::cdiv $ratio $model_ratio] 0] < 0.0 ? -1.0 : 1.0}]
dict set parameters k3 [expr {$sign * $trial * [hfmeas::cabs $ratio] / [hfmeas::cabs $model_ratio]}]

# ------------------------------------------------------------------------------
# Model: gain, noise and two-tone
# ------------------------------------------------------------------------------

Run model_small [Model {haulfront model bench, small signal} $parameters "dc 0 ac 1" [list \
    op "write model_op.raw v(rfout)" \
    "ac lin 1 $frequency $frequency" "write model_gain.raw v(rfin) v(rfout)" \
    "noise v(rfout) Vs lin 1 $frequency $frequency 1" "write model_noise.raw inoise_spectrum"]]
set gain_model [Gain model_gain.raw]
set nf_model   [NoiseFigure model_noise.raw]

# Two tones at 900 and 910 MHz, one EMF each, over whole periods of 10 MHz
set second [expr {$frequency + $spacing}]
set window_start 20e-9
set window_stop  [expr {$window_start + 2.0 / $spacing}]

# the second tone is its own source in series
proc SecondTone {deck emf} {
    global second
    return [string map [list "Vs      src 0 " "Vs2     src mid sin(0 $emf $second)\nVs      mid 0 "] $deck]
}

proc RunTwoTone {name tone_dbm} {
    global parameters frequency second window_start window_stop source_ohm tone_step
    set emf [hfmeas::emf_of_dbm $tone_dbm $source_ohm]
    set deck [Model "haulfront model bench, two tones" $parameters \
        "dc 0 sin(0 $emf $frequency)" [list \
        "option reltol=1e-6" \
        "tran $tone_step $window_stop 0 $tone_step" \
        "write $name.raw v(rfout)"]]
    Run $name [SecondTone $deck $emf]
    set plot [Plot $name.raw]
    if {[catch {hfmeas::two_tone [hfmeas::raw::scale $plot] [Vector $plot v(rfout)] \
            $frequency $second $window_start $window_stop $emf $emf $source_ohm} result]} {
        Fail $result
    }
    return $result
}

set tone_dbm [expr {$iip3_fit - $backoff_db}]
set two_tone [RunTwoTone two_tone $tone_dbm]
set iip3_model [dict get $two_tone iip3_dbm]

# Output against input for the datasheet, tones and third-order products in
# dBm into the load. Two tones reach the peak of the fit's top level 6 dB
# lower, and the model is run neither above that nor within 20 dB of its
# intercept, because near 15 dB the cubic outgrows gm4 and the model runs away.
proc LoadDbm {amplitude} {
    global load_ohm
    return [expr {10.0 * log10($amplitude ** 2 / (2.0 * $load_ohm) / 1e-3)}]
}

set sweep [open [file join $folder model_two_tone.txt] w]
puts $sweep "# tone_dbm fundamental_dbm im3_dbm (available source power, power in $load_ohm ohm)"
set sweep_top [expr {min($fit_top - 6.0, $iip3_fit - 20.0)}]
set index 0
for {set level -50.0} {$level <= $sweep_top} {set level [expr {$level + 2.5}]} {
    set result [RunTwoTone sweep_$index $level]
    set fundamental_dbm [LoadDbm [dict get $result fundamental1]]
    set im3_dbm [LoadDbm [expr {max([dict get $result im3_lower], [dict get $result im3_upper])}]]
    puts $sweep [format "%6.1f %9.3f %9.3f" $level $fundamental_dbm $im3_dbm]
    incr index
}
close $sweep

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set figures [list \
    gain_error_db        [expr {abs($gain_model - $gain_transistors)}] \
    gain_model_db        $gain_model \
    gain_transistors_db  $gain_transistors \
    iip3_dbm             $iip3_model \
    iip3_fit_dbm         $iip3_fit \
    two_tone_dbm         $tone_dbm \
    fit_residual_db      $fit_residual \
    fit_top_dbm          $fit_top \
    fit_levels           [llength $fit_levels] \
    cubic_phase_deg      [hfmeas::cphase_deg $ratio] \
    model_phase_deg      [hfmeas::cphase_deg [hfmeas::cscale $model_ratio $sign]] \
    m5_vdsat_v           $saturation \
    rfout_v              [dict get $extra node_rfout] \
    power_mw             [expr {1e3 * $supply * [dict get $extra supply_a]}] \
    nf_model_db          $nf_model \
    nf_transistors_db    $nf_transistors \
    cap_folded_ff        [expr {1e15 * $folded}] \
    esd_load_ff          [expr {1e15 * $esd_farad}]]
foreach {name value} $figures {
    if {![hfmeas::is_finite $value]} {
        Fail "$name is '$value'"
    }
}
foreach {name value} $figures {
    hfmeas::emit $name $value
}

# model card of the corner, for the datasheet
set card [open [file join $folder model_card.txt] w]
dict for {name value} $parameters {
    puts $card [format "%-6s %.6g" $name $value]
}
close $card
