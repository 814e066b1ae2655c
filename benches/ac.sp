haulfront ac bench: gain, input match and Rollett K
* ------------------------------------------------------------------------------
* ac.sp   Gain, S11 and Rollett K of the amplifier
* ------------------------------------------------------------------------------

.include ip/hf_lna.spice

Vdd     vdd 0 {vdd}

* en high through 1 kohm, as a logic driver holds it
Ven     drive 0 {vdd}
Ren     drive en 1k

* main copy, mixer load only
Vs      src 0 dc 0 ac 1
Rs      src rfin 50
xdut    rfin rfout en vdd 0 0 hf_lna
Cl      rfout 0 0.5p
Rl      rfout 0 1k

* ------------------------------------------------------------------------------
* Two-port copies for S-parameters
* ------------------------------------------------------------------------------

* Each copy has the mixer load and a 50 ohm port behind 10 nF on rfout, so the
* follower keeps its own operating point. Copy a is driven at the input, copy b
* at the output; neither is read for gain.
Va      srca 0 dc 0 ac 1
Rsa     srca rfina 50
xduta   rfina rfouta en vdd 0 0 hf_lna
Cla     rfouta 0 0.5p
Rla     rfouta 0 1k
Cba     rfouta porta 10n
Rpa     porta 0 50

Vb      srcb 0 dc 0 ac 1
Rsb     rfinb 0 50
xdutb   rfinb rfoutb en vdd 0 0 hf_lna
Clb     rfoutb 0 0.5p
Rlb     rfoutb 0 1k
Cbb     rfoutb portb 10n
Rpb     srcb portb 50

.control
op
let op_rfout_v  = v(rfout)
let op_rfouta_v = v(rfouta)
let op_rfoutb_v = v(rfoutb)
echo "op_rfout_v = $&op_rfout_v"
echo "sp_rfout_v = $&op_rfouta_v"
write ac_op.raw v(rfout) v(rfouta) v(rfoutb)

* band, 0.4 to 1.0 GHz in 10 MHz steps
ac lin 61 0.4e9 1.0e9
write ac_band.raw v(src) v(rfin) v(rfout)

* stability, 10 MHz to 10 GHz
ac dec 50 10e6 10e9
write ac_sp.raw v(srca) v(rfina) v(porta) v(srcb) v(rfinb) v(portb)
.endc
.end
