# ------------------------------------------------------------------------------
# datasheet.test   Inputs and fits of the datasheet plots
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $hftest::root scripts datasheet.tcl]
namespace import ::tcltest::*

proc write_in {folder name text} {
    file mkdir [file dirname [file join $folder $name]]
    hftest::write_file [file join $folder $name] $text
    return [file join $folder $name]
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

set limits [write_in [hftest::folder limits] limits.toml {
kind = "models"

[[corner]]
name = "tt"

[[spec]]
name   = "gain_target"
figure = "ac.gain_900_db"
min    = 13

[[spec]]
name   = "gain"
figure = "ac.gain_900_db"
min    = 11   # dB

[[spec]]
name   = "s11"
figure = "ac.s11_max_db"
max    = -9
about  = "Worst S11 # over the band"

[[spec]]
name   = "twice"
max    = 1

[[spec]]
name   = "twice"
max    = 2

[[spec]]
name   = "worded"
max    = "low"
}]

test datasheet-limit {bounds are read from the row of that exact name} -body {
    list [datasheet::limit $limits gain min] [datasheet::limit $limits s11 max] \
         [datasheet::limit $limits gain_target min]
} -match near -result {11.0 1e-12 -9.0 1e-12 13.0 1e-12}

test datasheet-limit-key {a row without the bound fails} -body {
    datasheet::limit $limits gain max
} -returnCodes error -match glob -result {*'gain'*has no max*}

test datasheet-limit-row {a missing row fails} -body {
    datasheet::limit $limits nf max
} -returnCodes error -match glob -result {*0 spec rows named 'nf'*}

test datasheet-limit-twice {a row named twice fails} -body {
    datasheet::limit $limits twice max
} -returnCodes error -match glob -result {*2 spec rows named 'twice'*}

test datasheet-limit-word {a bound that is not a number fails} -body {
    datasheet::limit $limits worded max
} -returnCodes error -match glob -result {*'"low"', not a number*}

test datasheet-limit-file {a missing limits file fails} -body {
    datasheet::limit [file join [hftest::folder limits] none.toml] gain min
} -returnCodes error -match glob -result {*none.toml is missing*}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

set runs [hftest::folder runs]
set first  [file join $runs haulfront spec]
set second [file join $runs haulfront.sim.ac spec]
write_in $first  ac/tt/ac_band.raw "first\n"
write_in $second ac/tt/ac_band.raw "second\n"
write_in $second ac/ss_hot/ac_band.raw "second\n"
write_in $first  ac/ff_cold/run.log "\n"
write_in $second ac/ff_cold/ac_band.raw "second\n"
write_in $first  ac/ss_cold_sample_1/ac_band.raw "sample\n"

test datasheet-locate-order {the first root that holds the corner is taken} -body {
    list [datasheet::locate [list $first $second] ac tt ac_band.raw] \
         [datasheet::locate [list $second $first] ac tt ac_band.raw] \
         [datasheet::locate [list $first $second] ac ss_hot ac_band.raw]
} -result [list [list $first [file join $first ac tt ac_band.raw]] \
                [list $second [file join $second ac tt ac_band.raw]] \
                [list $second [file join $second ac ss_hot ac_band.raw]]]

test datasheet-locate-corner {a corner under no root fails and names it} -body {
    datasheet::locate [list $first $second] noise tt noise_band.raw
} -returnCodes error -match glob -result {*no run folder noise/tt under *haulfront/spec, *haulfront.sim.ac/spec}

test datasheet-locate-file {a corner folder without the file fails} -body {
    datasheet::locate [list $first $second] ac ff_cold ac_band.raw
} -returnCodes error -match glob -result {*haulfront/spec/ac/ff_cold/ac_band.raw is missing}

test datasheet-locate-sample {a mismatch sample is not the nominal run} -body {
    datasheet::locate [list $first $second] ac ss_cold ac_band.raw
} -returnCodes error -match glob -result {*no run folder ac/ss_cold under*}

test datasheet-run-label {run and sim folders are told apart} -body {
    list [datasheet::run_label $first] [datasheet::run_label $second]
} -result {{signoff run} {signoff sim}}

test datasheet-run-label-bad {a folder that is no spec folder fails} -body {
    list [catch {datasheet::run_label [file join $runs haulfront]}] \
         [catch {datasheet::run_label [file join $runs hf.sim.ac.old spec]}]
} -result {1 1}

set netlists [hftest::folder netlists]
write_in $netlists extracted/cells.spice \
    "* The cells of bench ac\n* hf_match, extracted by Magic\n.subckt hf_match a b\n.ends\n* hf_bias, extracted by Magic\n"
write_in $netlists schematic/cells.spice \
    "* The cells of bench ac\n* hf_match, schematic\n* hf_bias, schematic\n"
write_in $netlists mixed/cells.spice \
    "* hf_match, schematic\n* hf_bias, extracted by Magic\n"
write_in $netlists bare/cells.spice ".subckt hf_match a b\n.ends\n"

test datasheet-source {extracted and schematic netlists are named} -body {
    list [datasheet::netlist_source [file join $netlists extracted]] \
         [datasheet::netlist_source [file join $netlists schematic]]
} -result {{extracted layout} schematic}

test datasheet-source-mixed {a mix of extracted and schematic cells fails} -body {
    datasheet::netlist_source [file join $netlists mixed]
} -returnCodes error -match glob -result {*mixes extracted and schematic*}

test datasheet-source-bare {a netlist naming no origin fails} -body {
    datasheet::netlist_source [file join $netlists bare]
} -returnCodes error -match glob -result {*names the origin of no cell*}

test datasheet-source-missing {a run without cells.spice fails} -body {
    datasheet::netlist_source [file join $netlists none]
} -returnCodes error -match glob -result {*none/cells.spice is missing*}

# ------------------------------------------------------------------------------
# Band sweeps
# ------------------------------------------------------------------------------

proc ac_raw {folder start} {
    return [write_in $folder ac_band.raw [string map [list START $start] \
{Title: ac
Plotname: AC Analysis
Flags: complex
No. Variables: 4
No. Points: 2
Variables:
	0	frequency	frequency
	1	v(src)	voltage
	2	v(rfin)	voltage
	3	v(rfout)	voltage
Values:
 0	START,0
	1,0
	0.6666667,0
	0,-4
 1	1.0e9,0
	0.3,0.4
	0.27,0.36
	2.7,3.6
}]]
}

# Point 0: 100 ohm on the port (S11 = +1/3) and a gain of 6 on the port
# voltage. Point 1: S11 = 0.8 and a gain of 10, from a complex EMF.
test datasheet-gain-s11 {gain is taken on the port voltage, S11 on the EMF} -body {
    concat {*}[datasheet::gain_s11 [ac_raw [hftest::folder ac] 0.4e9]]
} -match near -result {0.4 1e-9 15.5630 0.0005 -9.5424 0.0005 1.0 1e-9 20.0 0.0005 -1.9382 0.0005}

test datasheet-gain-s11-band {a sweep that is not the band fails} -body {
    datasheet::gain_s11 [ac_raw [hftest::folder ac] 0.5e9]
} -returnCodes error -match glob -result {*sweeps 500000000.0 to 1000000000.0 Hz, not 0.4 to 1.0 GHz*}

test datasheet-gain-s11-missing {a missing raw file fails} -body {
    datasheet::gain_s11 [file join [hftest::folder ac] ac_band.raw]
} -returnCodes error -match glob -result {*ac_band.raw*no such file*}

# 8.94861e-10 V/rtHz equals the noise of 50 ohm at 290 K.
test datasheet-noise-figure {input noise gives NF against a 290 K source} -body {
    set path [write_in [hftest::folder noise] noise_band.raw \
{Title: noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	frequency	frequency
	1	inoise_spectrum	voltage
	2	onoise_spectrum	voltage
Values:
 0	0.4e9
	8.94861e-10
	1e-8
 1	1.0e9
	1.265529e-9
	1e-8
}]
    concat {*}[datasheet::noise_figure $path]
} -match near -result {0.4 1e-9 3.0103 0.0005 1.0 1e-9 4.7712 0.0005}

# ------------------------------------------------------------------------------
# Two-tone sweep
# ------------------------------------------------------------------------------

set sweep_text {# tone_dbm fundamental_dbm im3_dbm (available source power, power in 1000.0 ohm)
 -50.0   -45.581  -138.053
 -47.5   -43.081  -130.590
 -45.0   -40.582  -123.011
 -42.5   -38.083  -115.434
 -40.0   -35.584  -107.820
}

test datasheet-two-tone-read {rows are read after the header} -body {
    set rows [datasheet::two_tone_read [write_in [hftest::folder tones] sweep.txt $sweep_text]]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {5 {-50.0 -45.581 -138.053} {-40.0 -35.584 -107.82}}

foreach {name text message} {
    header   " -50.0 -45.581 -138.053\n"                      {*does not begin with a '#' header line}
    empty    "\n\n"                                           {*is empty}
    fields   "# header\n -50.0 -45.581\n"                     {*line 2 holds 2 fields, not 3}
    number   "# header\n -50.0 -45.581 nan\n"                 {*line 2: 'nan' is not a number}
    falling  "# header\n -50.0 -45.5 -138.0\n -52.5 -48.0 -145.0\n" {*line 3: tone power does not rise}
} {
    test datasheet-two-tone-$name "a garbled sweep fails ($name)" -body {
        datasheet::two_tone_read [write_in [hftest::folder tones] sweep.txt $text]
    } -returnCodes error -match glob -result $message
}

test datasheet-two-tone-missing {a missing sweep fails} -body {
    datasheet::two_tone_read [file join [hftest::folder tones] model_two_tone.txt]
} -returnCodes error -match glob -result {*model_two_tone.txt is missing}

# Lines x + 10 and 3x + 30 cross at -10 dBm in, 0 dBm out. The compressed
# top row must not move the crossing.
test datasheet-intercept {slope 1 and 3 lines cross at the IIP3} -body {
    set rows {{-40 -30 -90} {-35 -25 -75} {-30 -20 -60} {-20 -13 -25}}
    set fit [datasheet::intercept $rows 3]
    lmap key {fundamental_offset im3_offset iip3_dbm oip3_dbm} {dict get $fit $key}
} -match near -result {10.0 1e-9 30.0 1e-9 -10.0 1e-9 0.0 1e-9}

test datasheet-intercept-sweep {the model sweep crosses at -3.77 dBm} -body {
    set fit [datasheet::intercept [datasheet::two_tone_read \
        [write_in [hftest::folder tones] sweep.txt $sweep_text]] 3]
    list [dict get $fit iip3_dbm] [dict get $fit oip3_dbm]
} -match near -result {-3.765 0.001 0.6537 0.001}

test datasheet-intercept-swapped {swapped fundamental and IM3 columns fail} -body {
    datasheet::intercept {{-40 -90 -30} {-35 -75 -25} {-30 -60 -20}} 3
} -returnCodes error -match glob -result {*slopes 3.00 and 1.00*not near 1 and 3}

test datasheet-intercept-short {a sweep shorter than the fit fails} -body {
    datasheet::intercept {{-40 -30 -90} {-35 -25 -75}} 3
} -returnCodes error -match glob -result {*holds 2 rows, the fit needs 3}

hftest::cleanup
cleanupTests
