* ------------------------------------------------------------------------------
* bad_nets.spice   Transistor line missing its bulk net
* ------------------------------------------------------------------------------

.subckt hf_bad d g s
X0 d g s sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
