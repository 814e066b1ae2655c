hf_outbuf follower gain into the mixer load
* ------------------------------------------------------------------------------
* hf_outbuf.sp   Follower gain from z into the mixer load
* ------------------------------------------------------------------------------

.include ip/hf_outbuf.spice

Vdd     vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------------

* z is driven at its own level through 100 ohm, near 1/gm3 of the hf_cancel
* follower that drives it in the amplifier.
Vz      zsrc 0 dc {vdd - 1.1} ac 1
Rz      zsrc z 100

xdut    z rfout vb4 vbn vdd 0 hf_outbuf
Cl      rfout 0 0.5p
Rl      rfout 0 1k

* ------------------------------------------------------------------------------
* Bias references, built as in hf_bias
* ------------------------------------------------------------------------------

* vb4: two fingers of M4, body at their source, over the low-threshold diode
Ib4     vdd vb4 125u
Xm12    vb4 vb4 level level sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xd4     level level 0 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* vbn: one finger of M5
Ibn     vdd vbn 100u
Xm10    vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
save v(z) v(rfout) v(vb4) v(vbn)
op
let rfout_v = v(rfout)
echo "rfout_dc_v = $&rfout_v"

ac lin 1 900e6 900e6
let gain = vdb(rfout) - vdb(z)
echo "gain_900_db = $&gain"
.endc
.end
