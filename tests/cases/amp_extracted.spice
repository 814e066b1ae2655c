* ------------------------------------------------------------------------------
* amp_extracted.spice   Amplifier blocks as extraction writes them
* ------------------------------------------------------------------------------

* M1 finger X0, the M2 finger X1 and the bleed X3 have their source written
* first. X3 of hf_match is a fixed-width feedback resistor and R0 a plain one.
.subckt hf_match rfin x y vbp vdd vss
X0 vss x y vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=0.18
X1 y x vss vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=0.18
X2 y gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
X3 y x vss sky130_fd_pr__res_high_po_5p73 l=5
X4 rfin x sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 vbp gp vss sky130_fd_pr__res_high_po_0p69 l=40
R0 x y 2k
.ends hf_match

.subckt hf_cancel x y z vbb vddb vdd vss
X0 z x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.18
X1 vss x z vss sky130_fd_pr__nfet_01v8 w=6 l=0.18
X2 vdd g3 z z sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 sb gb z vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
X4 g3 y sky130_fd_pr__cap_mim_m3_1 l=32 w=32
.ends hf_cancel

.subckt hf_outbuf z rfout vb4 vbn vdd vss
X0 vdd g4 rfout rfout sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 rfout g5 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X2 z g4 sky130_fd_pr__cap_mim_m3_1 l=32 w=32
.ends hf_outbuf

.subckt hf_bias vbp vbb vb4 vbn en vdd vss
X0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
.ends hf_bias
