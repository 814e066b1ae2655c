* ------------------------------------------------------------------------------
* hf_outbuf.spice   Output follower into the mixer switches
* ------------------------------------------------------------------------------

.subckt hf_outbuf z rfout vb4 vbn vdd vss

* follower, 24 fingers of the vb4 replica (3 mA, gm4 near 33 mS), body at its own source in deep n-well
XM4   vdd g4 rfout rfout  sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

* gate coupling and bias return, 2 pF against 20 kohm (4 MHz)
XCc4  z g4              sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRb4  vb4 g4 vss        sky130_fd_pr__res_high_po w=0.69 l=40

* sink, 26 units of the vbn reference (2.6 mA)
XM5   rfout g5 vss vss  sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1

* gate filter, 20 kohm and 5 pF (1.6 MHz)
XRg5  vbn g5 vss        sky130_fd_pr__res_high_po w=0.69 l=40
XCg5  g5 vss            sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends hf_outbuf
