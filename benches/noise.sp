haulfront noise bench: noise figure and the matching device's share
* ------------------------------------------------------------------------------
* noise.sp   Noise figure over the band, M1 share at 900 MHz
* ------------------------------------------------------------------------------

.include ip/hf_lna.spice

Vdd     vdd 0 {vdd}

* en high through 1 kohm, as a logic driver holds it
Ven     drive 0 {vdd}
Ren     drive en 1k

* The source resistor is noiseless, so every figure is referred to a 290 K
* source in the post script whatever the corner temperature.
Vs      src 0 dc 0 ac 1
Rs      src rfin 50 noisy=0
xdut    rfin rfout en vdd 0 0 hf_lna
Cl      rfout 0 0.5p
Rl      rfout 0 1k

.control
noise v(rfout) Vs lin 61 0.4e9 1.0e9 1
setplot noise1
write noise_band.raw inoise_spectrum onoise_spectrum

noise v(rfout) Vs lin 1 0.9e9 0.9e9 1
setplot noise3
write noise_900.raw all
.endc
.end
