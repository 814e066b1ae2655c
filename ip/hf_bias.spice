* ------------------------------------------------------------------------------
* hf_bias.spice   Constant-gm bias generator and mirror references
* ------------------------------------------------------------------------------

.subckt hf_bias vbp vbb vb4 vbn en vdd vss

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
XS3  kick  sense feed vdd sky130_fd_pr__pfet_01v8 w=1     l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ up to a few uA while sense is low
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
XM8  vbb   vbb   vddb vdd sky130_fd_pr__pfet_01v8 w=5     l=0.18 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58  $ one finger of the bleed

* The bleed's source sits on a rail fed through 24 of these units in parallel,
* so XM8 takes one unit at 1/24 of the bleed's current and its source drops as
* far below vdd. The ratio rests on identical units, so keep the geometry.
XRD  vddb  vdd   vss      sky130_fd_pr__res_high_po w=1.41 l=3.0                                            $ one unit of the bleed's rail, 969 ohm at tt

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

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* en low holds the core at zero current, starves the injector and pulls each
* reference to the rail that cuts its consumer off. The switches carry only
* leakage, so each is two fingers of 1 by 0.5 um around its own drain.
XE1  enb   en    vss  vss sky130_fd_pr__nfet_01v8 w=2     l=0.5  nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16   $ inverter for the complement
XE2  enb   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.5  nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16   $ inverter, drives five small gates
XE3  ngate enb   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=0.5  nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16   $ core held off
XE4  pgate en    vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.5  nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16   $ core held off
XE5  feed  enb   vdd  vdd sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ about 1 kohm on, so XS3 keeps its drive at ss and -40 C
XE6  sense enb   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=0.5  nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16   $ sense cleared, so the injector fires after any low pulse
XE7  vbp   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.5  nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16   $ Mp off
XE8  vbb   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=2     l=0.5  nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16   $ bleed off
XE9  vbn   enb   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=0.5  nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16   $ sink M5 off
XE10 vb4   enb   vss  vss sky130_fd_pr__nfet_01v8 w=2     l=0.5  nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16   $ follower M4 off

.ends hf_bias
