# ------------------------------------------------------------------------------
# noise.tcl   Noise figure and M1 share from the noise bench
# ------------------------------------------------------------------------------

lappend auto_path [file join [pwd] meas]
package require hfmeas

set folder $env(SIGNOFF_DIR)
set source_ohm 50.0
set boltzmann  1.380649e-23

# ------------------------------------------------------------------------------
# Noise figure over the band
# ------------------------------------------------------------------------------

set band [hfmeas::raw::plot [hfmeas::raw::read [file join $folder noise_band.raw]] *]
set nf {}
foreach density [hfmeas::raw::vector $band inoise_spectrum] {
    lappend nf [hfmeas::nf_db $density $source_ohm]
}
hfmeas::emit nf_max_db [lindex [hfmeas::worst max $nf] 0]

# ------------------------------------------------------------------------------
# 900 MHz and the share of M1
# ------------------------------------------------------------------------------

set spot [hfmeas::raw::plot [hfmeas::raw::read [file join $folder noise_900.raw]] *]
set input  [lindex [hfmeas::raw::vector $spot inoise_spectrum] 0]
set output [lindex [hfmeas::raw::vector $spot onoise_spectrum] 0]
hfmeas::emit nf_900_db [hfmeas::nf_db $input $source_ohm]

# M1 is found by its nets, since extraction renames devices. Its share is
# taken of the whole output noise with the source's own 290 K noise added back.
set netlist [file join $folder cells.spice]
set top     [file join [pwd] ip hf_lna.spice]
if {[catch {hfmeas::amplifier::read $netlist $top [file join [pwd] ip]} amplifier]} {
    puts stderr "noise: M1: $amplifier"
    exit 1
}
set m1 0.0
foreach key [hfmeas::amplifier::members $amplifier m1] {
    set name [string tolower "onoise.m.[dict get $amplifier devices $key path]"]
    set m1 [expr {$m1 + [lindex [hfmeas::raw::vector $spot $name] 0] ** 2}]
}
set gain2  [expr {($output / $input) ** 2}]
set source [expr {4.0 * $boltzmann * 290.0 * $source_ohm * $gain2}]
set total  [expr {$output ** 2 + $source}]
hfmeas::emit m1_share_pct [expr {100.0 * $m1 / $total}]
