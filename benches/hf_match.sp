haulfront hf_match bench: input match of the matching stage alone
* ------------------------------------------------------------------------------
* hf_match.sp   S11 of the matching stage with stand-in loads
* ------------------------------------------------------------------------------

.include ip/hf_match.spice

Vdd     vdd 0 {vdd}

* ------------------------------------------------------------------------------
* vbp reference
* ------------------------------------------------------------------------------

* the unit diode of hf_bias (XM6) fed by its 100 uA
XMref   vbp vbp vdd vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Iref    vbp 0 dc 100u

* ------------------------------------------------------------------------------
* Port and block
* ------------------------------------------------------------------------------

Vs      src 0 dc 0 ac 1
Rs      src rfin 50
xdut    rfin x y vbp vdd 0 hf_match

* ------------------------------------------------------------------------------
* hf_cancel stand-in
* ------------------------------------------------------------------------------

* M2 as one device of its 74 fingers. Its drain returns to vdd through 150 ohm,
* which puts z at 0.67 V and |vz/vx| near 9.2 at tt, as in the whole amplifier,
* so the Miller part of Cgd2 is carried over.
XM2     z x 0 0          sky130_fd_pr__nfet_01v8 w=444 l=0.18 nf=74 ad=128.76 as=128.76 pd=930.92 ps=930.92
Rz      vdd z 150

* M3's gate moves with z, which swings about 1.5 times y, so Cc3 and M3 load y
* with -5 to -7 fF in the whole amplifier at every corner, and no more than the
* 20 fF wire estimate of hf_lna.spice is put on y. x carries the same estimate.
Cwx     x 0 20f
Cwy     y 0 20f

.control
op
write hf_match_op.raw v(x) v(y) v(z) v(vbp)

* band, 0.4 to 1.0 GHz in 10 MHz steps
ac lin 61 0.4e9 1.0e9
write hf_match_band.raw v(src) v(rfin) v(x) v(z)
.endc
.end
