* ------------------------------------------------------------------------------
* hf_outbuf.spice   Output follower into the mixer switches
* ------------------------------------------------------------------------------

.subckt hf_outbuf z rfout vb4 vbn vdd vss

* follower, 24 units of the vb4 replica (3 mA), body at its own source in deep
* n-well. 48 fingers, so that VGS4 leaves vb4 room under the supply at ss.
XM4   vdd g4 rfout rfout  sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5

* gate coupling and bias return, 2 pF against 20 kohm (4 MHz)
XCc4  z g4              sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRb4  vb4 g4 vss        sky130_fd_pr__res_high_po w=0.69 l=40

* sink, 34 units of the vbn reference (3.2 mA at tt). A 1.7 GHz blocker at
* -15 dBm slews rfout at up to 2.5 mA into the load, so the sink sits above
* that at ss_cold (2.1 mA there). 0.25 um long, which halves its drain and
* overlap capacitance on rfout against 0.5 um at the same VDSsat.
XM5   rfout g5 vss vss  sky130_fd_pr__nfet_01v8 w=170 l=0.25 nf=34 ad=24.65 as=26.1 pd=179.86 ps=190.44

* gate filter, 20 kohm and 5 pF (1.6 MHz)
XRg5  vbn g5 vss        sky130_fd_pr__res_high_po w=0.69 l=40
XCg5  g5 vss            sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends hf_outbuf
