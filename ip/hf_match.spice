* ------------------------------------------------------------------------------
* hf_match.spice   Shunt-feedback matching stage
* ------------------------------------------------------------------------------

.subckt hf_match rfin x y vbp vdd vss

* ESD pair ahead of Cin, 2 x 20 um each (40 um2, 44 um of edge). At rfin's 0 V
* they load the port with about 80 fF at tt, half the 150 fF budget, so the
* pad and its wiring keep the rest.
XD1   vss rfin          sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=44
XD2   rfin vdd          sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=44

* input coupling, 16 units of 30 x 30 um (29 pF), under 14 ohm of reactance at 0.4 GHz
XCin  rfin x            sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16

* matching device, gm1 near 28 mS so that Rin is 50 ohm with ro1 and rop in the loop.
* 0.18 um, because at 0.15 um ro1 halves at fast and hot and |vy/vx| falls to 3.4.
XM1   y x vss vss       sky130_fd_pr__nfet_01v8 w=132 l=0.18 nf=22 ad=19.14 as=20.88 pd=138.4 ps=151

* feedback resistor, 396 ohm, wide for a small head share. Raised from 360 ohm
* with the second common-source device, for 0.05 dB at ss_hot; S11 at ff_cold is
* set by the x capacitance and did not move.
XRf   y x vss           sky130_fd_pr__res_high_po w=5.73 l=5.5

* load, 24 units of the vbp reference (2.4 mA); its noise cancels at z with M1's
XMp   y gp vdd vdd      sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5

* Mp's gate is held to vdd by 5 pF behind 20 kohm. Without it, Cgd of Mp
* drags vbp with y and |vy/vx| drops by 6% at 900 MHz.
XRgp  vbp gp vss        sky130_fd_pr__res_high_po w=0.69 l=40
XCgp  gp vdd            sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends hf_match
