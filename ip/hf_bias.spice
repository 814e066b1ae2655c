* ------------------------------------------------------------------------------
* hf_bias.spice   Constant-gm bias generator and mirror references
* ------------------------------------------------------------------------------

.subckt hf_bias vbp vbb vb4 vbn vdd vss

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

XM1  ngate ngate vss  vss sky130_fd_pr__nfet_01v8 w=10    l=1    nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16  $ 50 uA near gm/I = 10, as in M1
XM2  pgate ngate tail vss sky130_fd_pr__nfet_01v8 w=40    l=1    nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9   $ K = 4, so gm of XM1 holds near 0.85/Rb
XRB  tail  vss   vss      sky130_fd_pr__res_high_po w=1.41 l=6.545                                          $ Rb, 1.79 kohm for 50 uA at tt
XM3  pgate pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=40    l=1    nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9   $ wide, so VSG leaves XM2 0.3 V at 1.62 V
XM4  ngate pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=40    l=1    nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9   $ matches XM3

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The multiplier idles at nanoamperes with pgate only 0.8 V below vdd, so a
* diode from pgate to ngate cannot start it at 1.62 V and -40 C. The injector
* XS3 is gated instead by the diode node sense, which sits low until the
* multiplier runs.
XS1  sense pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=1    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 3 uA copy of the core current
XS2  sense sense vss  vss sky130_fd_pr__nfet_01v8 w=0.5   l=8    nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58   $ long, so a running core lifts sense and shuts XS3
XS3  kick  sense vdd  vdd sky130_fd_pr__pfet_01v8 w=1     l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ up to a few uA while sense is low
XRS  kick  ngate vss      sky130_fd_pr__res_high_po w=1.41 l=6.545                                          $ same as Rb, so one testbench copy reads both

* sense is held low through the supply ramp, because XS3's gate capacitance
* would otherwise lift it with vdd to near XS2's threshold, where XS3 injects
* almost nothing at ss and -40 C. A running core charges it in 0.3 us.
XCs  sense vss            sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                              $ 0.8 pF

* ------------------------------------------------------------------------------
* Low-density sink mirror
* ------------------------------------------------------------------------------

XM13 sink  pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=20    l=1    nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74  $ 25 uA, half of XM3
XM14 sink  sink  vss  vss sky130_fd_pr__nfet_01v8 w=40    l=4    nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9   $ low VDSsat and long, because vbp falls to 0.13 V

* ------------------------------------------------------------------------------
* vbp reference
* ------------------------------------------------------------------------------

XM5  vbp   sink  vss  vss sky130_fd_pr__nfet_01v8 w=163.2 l=4    nf=32 ad=23.66 as=25.14 pd=172.5 ps=183.3  $ 4 x XM14, trimmed for 100 uA at tt
XM6  vbp   vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=10    l=0.5  nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16  $ unit of the pfet load, two fingers for VSG headroom

* ------------------------------------------------------------------------------
* vbb reference
* ------------------------------------------------------------------------------

XM7  vbb   sink  vss  vss sky130_fd_pr__nfet_01v8 w=163.2 l=4    nf=32 ad=23.66 as=25.14 pd=172.5 ps=183.3  $ as XM5
XM8  vbb   vbb   vdd  vdd sky130_fd_pr__pfet_01v8 w=5     l=0.18 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ one finger of the bleed

* ------------------------------------------------------------------------------
* vbn reference
* ------------------------------------------------------------------------------

XM9  vbn   pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=80.24 l=1    nf=16 ad=11.63 as=13.09 pd=84.88 ps=95.49  $ 2 x XM4, trimmed for 100 uA at tt
XM10 vbn   vbn   vss  vss sky130_fd_pr__nfet_01v8 w=5     l=0.25 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ one finger of the M5 sink

* ------------------------------------------------------------------------------
* vb4 replica of the output follower
* ------------------------------------------------------------------------------

XM11 vb4   pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=101.8 l=1    nf=20 ad=14.76 as=16.24 pd=107.6 ps=118.4  $ 2.5 x XM4, trimmed for 125 uA at tt
XM12 vb4   vb4   level level sky130_fd_pr__nfet_01v8 w=10  l=0.15 nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16  $ two fingers of M4, body at source as in its deep n-well

* rfout sits at level. A resistor here carried the constant-gm current, so the
* level fell to 0.31 V at ss_cold. A wide low-threshold diode holds it at 0.55
* to 0.60 V over the corners, which leaves vb4 below XM11's saturation at 1.62 V.
XD4  level level vss  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

.ends hf_bias
