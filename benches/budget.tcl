# ------------------------------------------------------------------------------
# budget.tcl   Written noise budget against .noise at 900 MHz
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas
source [file join [pwd] benches include amplifier.tcl]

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
# Amplifier devices
# ------------------------------------------------------------------------------

if {[catch {hfmeas::amplifier::read $netlist $top [file join [pwd] ip]} amplifier]} {
    Fail $amplifier
}
set devices [dict get $amplifier devices]

proc Node {block net} {
    global amplifier
    return [hfmeas::amplifier::node $amplifier $block $net]
}

proc Voltage {node} {
    return [hfmeas::amplifier::voltage $node]
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

Spiceinit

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
        [Top] \
        "" \
        "Vdd     vdd 0 {vdd}" \
        "Ven     drive 0 {vdd}" \
        "Ren     drive en 1k" \
        "Vs      src 0 dc 0 ac 1" \
        "Rs      src rfin $source_ohm noisy=0" \
        "xdut    rfin rfout en vdd 0 0 hf_lna" \
        "Cl      rfout 0 0.5p" \
        "Rl      rfout 0 $load_ohm" \
        "" \
        [hfmeas::layout::poly_lines] \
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
if {[catch {hfmeas::amplifier::op_control $amplifier op {gm gds gmbs id vdsat}} op_control]} {
    Fail $op_control
}
lassign $op_control op_lines op_names
set control [concat {.control op} $op_lines [hfmeas::layout::poly_writes poly.raw]]

# signal at 900 MHz
lappend control \
    "ac lin 1 $frequency $frequency" \
    "let signal_x = [Voltage [Node hf_match x]]" \
    "let signal_y = [Voltage [Node hf_match y]]" \
    "let signal_g3 = [Voltage [lindex $m3_nodes 1]]" \
    "let signal_gb = [Voltage [lindex $bleed_nodes 1]]" \
    "write ac.raw signal_x signal_y signal_g3 signal_gb"

# The lines' own noise is read at each gate. M3, M4 and the bleed are
# AC-coupled, so their lines are read across the coupling capacitor.
set lines [dict create \
    vbp   [Voltage [lindex $mp_nodes 1]] \
    gb    "v([lindex $bleed_nodes 1],[Node hf_cancel x])" \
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

if {[catch {hfmeas::amplifier::op_read $folder op $op_names} op]} {
    Fail $op
}

# ------------------------------------------------------------------------------
# Gamma of each device from a run of that device alone
# ------------------------------------------------------------------------------

set gammas [Gammas $header $frequency $device_k]
dict for {key gamma} $gammas {
    dict set devices $key gamma $gamma
}

# gamma gm summed over a class
proc Excess {class} {
    global devices
    set total 0.0
    foreach key [Members $class] {
        set total [expr {$total + [dict get $devices $key gamma] * [Op ${key}_gm]}]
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
for {set index 0} {$index < [llength [dict get $amplifier feedback]]} {incr index} {
    set conductance [expr {$conductance + 1.0 / [Op rf_$index]}]
}
set rf [expr {1.0 / $conductance}]

set bleed_current [Sum bleed id]
set gz [expr {$gm3 + [BodyLoad m3] + [Sum m2 gds] + [Sum m3 gds] + [Sum bleed gds]}]

# ------------------------------------------------------------------------------
# Node equations at x and y
# ------------------------------------------------------------------------------

foreach {name value} [list gm1 $gm1 gmp $gmp gm2 $gm2 gm3 $gm3 gm4 $gm4 gm5 $gm5 \
        "bleed gm" $gmb "bleed current" $bleed_current "feedback resistance" $rf] {
    if {$value <= 0.0} {
        Fail "$name is $value at the operating point"
    }
}

# The bleed's gate follows x through its coupling capacitor, so it adds to
# M2 by that capacitor's ratio at 900 MHz.
set ac [Plot ac.raw]
set coupling [hfmeas::cabs [hfmeas::cdiv [Value $ac signal_gb] [Value $ac signal_x]]]
set gmx [expr {$gm2 + $coupling * $gmb}]

set gs [expr {1.0 / $source_ohm}]
set gf [expr {1.0 / $rf}]
set det [expr {$gs * $gf + ($gs + $gf) * $go + $gf * $gm1}]

set signal   [expr {$gs * ($gm3 * ($gm1 - $gf) + $gmx * ($gf + $go)) / $det}]
set residue  [expr {($gm3 * ($gs + $gf) - $gmx * $gf) / $det}]
set resistor [expr {($gm3 * ($gs + $gm1) + $gmx * $go) / $det}]
set gain_xy  [expr {(1.0 - $gm1 * $rf) / (1.0 + $go * $rf)}]

# signal current into z at 900 MHz
set current [hfmeas::csub [hfmeas::cscale [Value $ac signal_g3] $gm3] \
    [hfmeas::cadd [hfmeas::cscale [Value $ac signal_x] $gm2] [hfmeas::cscale [Value $ac signal_gb] $gmb]]]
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
set f_bleed [expr {$loss * $scale * [Excess bleed]}]
set f_out   [expr {$loss * $scale * ([Excess m4] + [Excess m5] + 1.0 / $load_ohm) * $refer}]
set f_bias  [expr {[Line vbp] * ($gmp * $residue) ** 2 \
    + $loss * ([Line gb] * $gmb ** 2 + [Line g3] * $gm3 ** 2 \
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
# ends that its layout script prints, with the kit's poly sheet and contact
# resistance at this corner, and its noise is added to .noise here.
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

if {[catch {hfmeas::layout::poly_read [file join $folder poly.raw]} poly]} {
    Fail $poly
}
lassign $poly poly_sheet poly_contact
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
    if {[catch {hfmeas::amplifier::width $amplifier $netlist $class} total]} {
        Fail "$class: $total"
    }
    if {abs($fingers * $width - $total) > 0.01 * $total} {
        Fail "$name in the layout log has $fingers fingers of $width um, against $total um in the netlist"
    }
    dict set gate_ohm $class [hfmeas::layout::gate_ohm $fingers $width $length $ends $poly_sheet $poly_contact]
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
    coupling_b   $coupling \
    gm1_ms       [expr {1e3 * $gm1}] \
    gm2_ms       [expr {1e3 * $gm2}] \
    gm3_ms       [expr {1e3 * $gm3}] \
    gm4_ms       [expr {1e3 * $gm4}] \
    gz_ms        [expr {1e3 * $gz}] \
    bleed_ms     [expr {1e3 * $gmb}] \
    gmx_ms       [expr {1e3 * $gmx}] \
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
    lappend margins [expr {[Terminal $key d] - [Terminal $key s] - [Op ${key}_vdsat]}]
}
lappend figures m2_margin_v [lindex [hfmeas::worst min $margins] 0]

# output down-swing, the least of M5's drain-source voltages above saturation
set swings {}
foreach key [Members m5] {
    lappend swings [expr {[Terminal $key d] - [Terminal $key s] - [Op ${key}_vdsat]}]
}
lappend figures downswing_v [lindex [hfmeas::worst min $swings] 0]

lappend figures \
    poly_sheet_ohm $poly_sheet \
    poly_contact_ohm $poly_contact \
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
