* ------------------------------------------------------------------------------
* amp_flat.spice   Macro extracted flat, as extraction writes it
* ------------------------------------------------------------------------------

* Inner nets of a block carry its instance name. M1 finger X0, the M2 finger
* X6 and the bleed X8 have their source written first. X12 is a rail
* capacitor, an nfet of no class.
.subckt hf_lna rfin rfout en vdd vss vss_in
X0 vss_in x y vss_in sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=0.18
X1 y x vss_in vss_in sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=0.18
X2 y xmatch_gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
X3 y x vss_in sky130_fd_pr__res_high_po_5p73 l=5
X4 rfin x sky130_fd_pr__cap_mim_m3_1 l=30 w=30
R0 x y 2k
X5 z x vss_in vss_in sky130_fd_pr__nfet_01v8 w=6 l=0.18
X6 vss_in x z vss_in sky130_fd_pr__nfet_01v8 w=6 l=0.18
X7 vdd xcancel_g3 z z sky130_fd_pr__nfet_01v8 w=5 l=0.15
X8 xcancel_sb xcancel_gb z vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
X9 vdd xoutbuf_g4 rfout rfout sky130_fd_pr__nfet_01v8 w=5 l=0.15
X10 rfout xoutbuf_g5 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
X12 vss_in vddb vss_in vss_in sky130_fd_pr__nfet_01v8 w=10 l=4
.ends hf_lna
