haulfront pad bench: match and noise with a pad capacitance at rfin
* ------------------------------------------------------------------------------
* pad.sp   S11 and NF over the band with a shunt pad at rfin
* ------------------------------------------------------------------------------

.include ip/hf_lna.spice

* pad capacitance, set by the sweep
.param cpad = 1e-18

Vdd     vdd 0 {vdd}

* en high through 1 kohm, as a logic driver holds it
Ven     drive 0 {vdd}
Ren     drive en 1k

* Both sources are noiseless, so NF is referred to a 290 K source in the post
* script, as in the noise bench.
Vs      src 0 dc 0 ac 1
Rs      src rfin 50 noisy=0
Cpad    rfin 0 {cpad}
xdut    rfin rfout en vdd 0 0 hf_lna
Cl      rfout 0 0.5p
Rl      rfout 0 1k

.control
ac lin 61 0.4e9 1.0e9
write pad_band.raw v(src) v(rfin)
noise v(rfout) Vs lin 61 0.4e9 1.0e9 1
setplot noise1
write pad_noise.raw inoise_spectrum
.endc
.end
