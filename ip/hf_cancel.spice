* ------------------------------------------------------------------------------
* hf_cancel.spice   Noise-cancelling common-source and follower pair
* ------------------------------------------------------------------------------

.subckt hf_cancel x y z vbb vddb vdd vss

* ------------------------------------------------------------------------------
* M2, common source from x
* ------------------------------------------------------------------------------

* 64 unit fingers of 6 um at M1's length and current density (6.9 mA at tt),
* 0.18 um long to hold gds2 down at z at fast and hot. With the bleed it gives
* 5.5 times gm3 at tt against 1 + Rf/Rs = 8.7. 64 rather than 74 fingers, because
* the output sink needs the current at tt for a blocker.
* Each finger is its own instance so that each draws its own mismatch.
XM2_1   z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_2   z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_3   z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_4   z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_5   z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_6   z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_7   z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_8   z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_9   z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_10  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_11  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_12  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_13  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_14  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_15  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_16  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_17  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_18  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_19  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_20  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_21  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_22  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_23  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_24  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_25  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_26  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_27  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_28  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_29  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_30  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_31  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_32  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_33  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_34  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_35  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_36  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_37  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_38  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_39  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_40  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_41  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_42  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_43  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_44  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_45  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_46  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_47  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_48  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_49  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_50  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_51  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_52  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_53  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_54  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_55  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_56  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_57  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_58  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_59  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_60  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_61  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_62  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_63  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_64  z x vss vss     sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* M3, follower from y
* ------------------------------------------------------------------------------

* 7 unit fingers at 4.5 mA, overdrive near 0.5 V so that M3 stays on under gm2 vx.
* Body at z in its own deep n-well. Low threshold, which lifts z by 0.08 V at
* ss_hot for M2's swing under a blocker at the same overdrive.
XM3_1   vdd g3 z z      sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3_2   vdd g3 z z      sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3_3   vdd g3 z z      sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3_4   vdd g3 z z      sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3_5   vdd g3 z z      sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3_6   vdd g3 z z      sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3_7   vdd g3 z z      sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate coupling and return to vdd, 2 pF against 20 kohm (4 MHz)
XCc3  g3 y              sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRb3  vdd g3 vss        sky130_fd_pr__res_high_po w=0.69 l=40

* ------------------------------------------------------------------------------
* Bleed, second common source from x
* ------------------------------------------------------------------------------

* 24 fingers of the vbb unit (2.4 mA). Its gate follows x through XCcb, so its gm
* adds to M2's at no extra current while its noise lands at z as M2's does. No
* degeneration in band, since its noise now shares the signal's path. 120 um
* rather than 240 um, because the wider device took S11 at ff_cold to -9.6 dB.
* The source sits on vddb, the RC-filtered rail of hf_rail, because on vdd the
* gm turned supply ripple into current at z. Its 40 ohm matches the one unit
* that degenerates the vbb reference, so the ratio of 24 holds. The body stays
* on vdd with the n-well.
XMb   z gb vddb vdd     sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* gate coupling, 5 pF against the 0.2 pF gate. The bottom plate faces gb, so
* its substrate capacitance stays off x.
XCcb  x gb              sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* bias from vbb, 20 kohm into XCcb (1.6 MHz), because reference noise at z is never cancelled
XRgb  vbb gb vss        sky130_fd_pr__res_high_po w=0.69 l=40

* 0.6 pF at z takes part of a blocker's current off M3 and lowers the Miller
* capacitance of Cgd2 at x. The bottom plate is on vss.
XCz   z vss             sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

.ends hf_cancel
