* ------------------------------------------------------------------------------
* fingers_schematic.spice   Stage with one multi-finger device
* ------------------------------------------------------------------------------

.subckt hf_stage in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.18 nf=4
XMp out bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
XRf out in vss sky130_fd_pr__res_high_po w=5.73 l=5
.ends
