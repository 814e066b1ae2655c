hf_cancel follower and bleed currents at the operating point
* ------------------------------------------------------------------------------
* hf_cancel.sp   Share of the M2 current carried by the follower
* ------------------------------------------------------------------------------

.include ip/hf_cancel.spice

Vdd     vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------------

* The block's vss returns through a meter, which reads I2.
xdut    x y z vbb vdd return hf_cancel
Vreturn return 0 0

* z into the output follower's gate coupling, 2 pF into 20 kohm
Xcc4    z g4    sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xrb4    g4 0 0  sky130_fd_pr__res_high_po w=0.69 l=40

* ------------------------------------------------------------------------------
* Bias references
* ------------------------------------------------------------------------------

* x: M1 as a diode at the load current, so M2 sees M1's gate voltage. y sits
* at the same level, as it does through Rf, and both are quiet behind 10 kohm.
Ix      vdd xbias 2.4m
Xm1     xbias xbias 0 0 sky130_fd_pr__nfet_01v8 w=132 l=0.18 nf=22 ad=19.14 as=20.88 pd=138.4 ps=151
Rx      xbias x 10k
Ry      xbias y 10k

* vbb: the unit of the bleed over 1 kohm, fed by 100 uA, as in hf_bias
Ibb     vbb 0 100u
Xm8     vbb vbb bleed vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xrd     vdd bleed 0 sky130_fd_pr__res_high_po w=1.41 l=3.05

* ------------------------------------------------------------------------------
* Copy of the degeneration
* ------------------------------------------------------------------------------

* The bleed current is read from a copy of the four Rsb resistors held across
* the same voltage as the block's own, vdd to sb. Their sizes must follow XRsb.
Esb     sbcopy 0 xdut.sb 0 1
Vcopy   vdd copytop 0
Xcopy1  copytop sbcopy 0 sky130_fd_pr__res_high_po w=5.73 l=1.71
Xcopy2  copytop sbcopy 0 sky130_fd_pr__res_high_po w=5.73 l=1.71
Xcopy3  copytop sbcopy 0 sky130_fd_pr__res_high_po w=5.73 l=1.71
Xcopy4  copytop sbcopy 0 sky130_fd_pr__res_high_po w=5.73 l=1.71

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* I3 = I2 - Ib, because z has no other DC path.
.control
save v(z) v(x) i(Vreturn) i(Vcopy)
op
let i2_ma      = i(Vreturn) * 1e3
let bleed_ma   = i(Vcopy) * 1e3
let i3_over_i2 = (i2_ma - bleed_ma) / i2_ma
let z_v        = v(z)
echo "i2_ma = $&i2_ma"
echo "bleed_ma = $&bleed_ma"
echo "i3_over_i2 = $&i3_over_i2"
echo "z_v = $&z_v"
.endc
.end
