* ------------------------------------------------------------------------------
* fingers_missing.spice   Extracted stage that lost one finger
* ------------------------------------------------------------------------------

.subckt hf_stage in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.18
X1 vss in out vss sky130_fd_pr__nfet_01v8 w=6 l=0.18
X2 out in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.18
X4 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
.ends
