haulfront two-tone bench: third-order intermodulation at 900 and 910 MHz
* ------------------------------------------------------------------------------
* twotone.sp   Two-tone intermodulation at 900 and 910 MHz
* ------------------------------------------------------------------------------

.include ip/hf_lna.spice

* each tone's available power from 50 ohm, EMF = sqrt(8 R P)
.param pin_dbm = -42
.param bels    = {pin_dbm / 10}
.param emf     = {sqrt(8 * 50 * 1e-3 * pwr(10, bels))}

* ------------------------------------------------------------------------------
* Amplifier and loads
* ------------------------------------------------------------------------------

* The run starts from the operating point and both tones start at zero phase,
* so no step reaches the coupling capacitors.
Vdd     vdd 0 {vdd}

* en high through 1 kohm, as a logic driver holds it
Ven     drive 0 {vdd}
Ren     drive en 1k
Vtone1  src mid sin(0 {emf} 900e6 0 0 0)
Vtone2  mid 0 sin(0 {emf} 910e6 0 0 0)
Rs      src rfin 50
xdut    rfin rfout en vdd 0 0 hf_lna
Cl      rfout 0 0.5p
Rl      rfout 0 1k

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The products sit 60 to 100 dB under the tones. A reltol of 1e-5, a 1 nV
* vntol and 4 ps steps hold the numerical floor near 2 nV, 60 dB under the
* products at -42 dBm a tone. Halving the step moves the intercept by 0.02 dB.
* At -60 dBm a tone the products are down in the floor.
.option reltol=1e-5 vntol=1e-9 abstol=1e-14

* 100 ns to settle, then one 100 ns period of the 10 MHz spacing
.control
set num_threads=1
save v(src) v(rfin) v(rfout)
tran 4p 200n 0 4p
write twotone.raw v(src) v(rfin) v(rfout)
.endc
.end
