* ------------------------------------------------------------------------------
* hf_rail.spice   RC-filtered supply rail of the bleed
* ------------------------------------------------------------------------------

* vss is the macro's vss_in, the input stage's own return.
.subckt hf_rail vdd vddb vss

* ------------------------------------------------------------------------------
* R_rail, vdd to vddb
* ------------------------------------------------------------------------------

* 24 units of 1.41 x 3 um, 969 ohm each at tt, 40.4 ohm in all. Each unit is
* the one that degenerates the vbb reference in hf_bias, so the bleed repeats
* its reference 24 times with its drop. The geometry is fixed by that ratio.
XR1    vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR2    vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR3    vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR4    vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR5    vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR6    vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR7    vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR8    vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR9    vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR10   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR11   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR12   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR13   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR14   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR15   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR16   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR17   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR18   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR19   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR20   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR21   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR22   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR23   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0
XR24   vdd vddb vss       sky130_fd_pr__res_high_po w=1.41 l=3.0

* ------------------------------------------------------------------------------
* C_rail, vddb to vss
* ------------------------------------------------------------------------------

* 133 pF of inversion capacitance, 210 fingers of 20 x 4 um in three rows
* of 70. 210 fingers hold the filter at -21 dB at 0.4 GHz with the rail's
* 34 ohm at ff_cold, where 189 would leave 0.4 dB by calculation.
* The kit's model has no non-quasi-static channel, so no AC run shows the
* channel's series resistance. A twelfth of each finger's resistance at zero
* drain voltage puts it at 0.2 to 0.45 ohm in all over the corners, against
* 34 to 47 ohm of R_rail. Longer fingers would raise it with the square of L.
XC1    vss vddb vss vss   sky130_fd_pr__nfet_01v8 w=1400 l=4 nf=70 ad=203 as=208.8 pd=1420.3 ps=1460.88
XC2    vss vddb vss vss   sky130_fd_pr__nfet_01v8 w=1400 l=4 nf=70 ad=203 as=208.8 pd=1420.3 ps=1460.88
XC3    vss vddb vss vss   sky130_fd_pr__nfet_01v8 w=1400 l=4 nf=70 ad=203 as=208.8 pd=1420.3 ps=1460.88

.ends hf_rail
