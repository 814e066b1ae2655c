gate poly sheet and contact at a corner
* ------------------------------------------------------------------------------
* poly_corner.sp   Kit gate poly at one resistor corner
* ------------------------------------------------------------------------------

* corner.spice sets the resistor corner and the temperature, poly_lines.spice
* and poly_control.txt are written by the test from the measurement package.
.param corner_factor=1 process_mc_factor=1 MC_PR_SWITCH=0 MC_MM_SWITCH=0 mismatch_factor=1
.include pdk_models.spice
.include corner.spice
.include poly_lines.spice

.control
op
.include poly_control.txt
.endc
.end
