* ------------------------------------------------------------------------------
* hf_decap.spice   Damped supply decoupling of the macro
* ------------------------------------------------------------------------------

.subckt hf_decap vdd vss

* ------------------------------------------------------------------------------
* Damping, vdd to damp
* ------------------------------------------------------------------------------

* 17 units of 5.73 x 1 um, 129 ohm each at tt, 7.6 ohm in all. The supply loop
* is the vdd bond and the vss bond, 2 nH, and sqrt(2 nH / 100 pF) = 4.5 ohm.
* 7.6 ohm stays above 1.4 times that at ff_cold, where the resistor is 15% low,
* and leaves the supply impedance with no peak there. 20 units left a 1.1 dB
* peak at 513 MHz at ff_cold.
XR1    vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR2    vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR3    vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR4    vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR5    vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR6    vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR7    vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR8    vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR9    vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR10   vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR11   vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR12   vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR13   vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR14   vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR15   vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR16   vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1
XR17   vdd damp vss       sky130_fd_pr__res_high_po w=5.73 l=1

* ------------------------------------------------------------------------------
* Capacitor, damp to vss
* ------------------------------------------------------------------------------

* 101 pF of inversion capacitance, four rows of 40 fingers of 20 x 4 um, as in
* hf_rail
XC1    vss damp vss vss   sky130_fd_pr__nfet_01v8 w=800 l=4 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18
XC2    vss damp vss vss   sky130_fd_pr__nfet_01v8 w=800 l=4 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18
XC3    vss damp vss vss   sky130_fd_pr__nfet_01v8 w=800 l=4 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18
XC4    vss damp vss vss   sky130_fd_pr__nfet_01v8 w=800 l=4 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18

.ends hf_decap
