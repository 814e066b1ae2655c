* ------------------------------------------------------------------------------
* fingers_extracted.spice   Same stage as extraction writes it
* ------------------------------------------------------------------------------

* Fingers X1 and X3 have their source written first, and X5 is a shorted
* dummy at the strip end.
.subckt hf_stage in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=1.74 ps=12.58 w=6 l=0.18
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.18
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6e-06 l=0.18e-06
X3 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=1.74 ps=12.58 w=6u l=0.18u
X4 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.18
X6 in out vss sky130_fd_pr__res_high_po w=5.73 l=5
C0 in vss 12.5f
.ends
