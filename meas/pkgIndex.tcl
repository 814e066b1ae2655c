# ------------------------------------------------------------------------------
# pkgIndex.tcl   Package index of the measurement package
# ------------------------------------------------------------------------------

package ifneeded hfmeas 1.0 [list source [file join $dir hfmeas.tcl]]
