* ------------------------------------------------------------------------------
* amp_schematic.spice   Amplifier blocks as drawn, one device a class
* ------------------------------------------------------------------------------

.subckt hf_match rfin x y vbp vdd vss
XM1   y x vss vss    sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=2
XRf   y x vss        sky130_fd_pr__res_high_po w=5.73 l=5
XMp   y gp vdd vdd   sky130_fd_pr__pfet_01v8 w=5 l=0.5
.ends hf_match

.subckt hf_cancel x y z vbb vddb vdd vss
XM2   z x vss vss    sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=2
XM3   vdd g3 z z     sky130_fd_pr__nfet_01v8 w=5 l=0.15
XMb   z gb sb vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.5
.ends hf_cancel

.subckt hf_outbuf z rfout vb4 vbn vdd vss
XM4   vdd g4 rfout rfout  sky130_fd_pr__nfet_01v8 w=5 l=0.15
XM5   rfout g5 vss vss    sky130_fd_pr__nfet_01v8 w=5 l=0.5
.ends hf_outbuf

.subckt hf_bias vbp vbb vb4 vbn en vdd vss
XM6   vbp vbp vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5
.ends hf_bias
