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

* vbb: one finger of the bleed as a diode, fed by 100 uA, as in hf_bias
Ibb     vbb 0 100u
Xm8     vbb vbb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Copy of the bleed
* ------------------------------------------------------------------------------

* The bleed current is read from a copy of XMb whose gate and drain follow the
* block's gb and z through unity buffers, so it draws what XMb draws without
* loading either node. Its size must follow XMb.
Egb     gbcopy 0 xdut.gb 0 1
Ez      zcopy 0 z 0 1
Vcopy   vdd copysource 0
Xcopy   zcopy gbcopy copysource vdd sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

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
