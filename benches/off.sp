haulfront off bench: supply current and isolation with en low
* ------------------------------------------------------------------------------
* off.sp   Supply current and forward gain with the amplifier off
* ------------------------------------------------------------------------------

.include ip/hf_lna.spice

* supply ramp in 1 us, en held low through 1 kohm from the start
Vsupply vdd 0 pwl(0 0 1u {vdd})
Ven     drive 0 0
Ren     drive en 1k

Vs      src 0 dc 0 ac 1
Rs      src rfin 50
xdut    rfin rfout en vdd 0 0 hf_lna
Cl      rfout 0 0.5p
Rl      rfout 0 1k

* The off state comes from the transient, not from an operating point that may
* have settled anywhere. Nodes held only by leakage settle over hundreds of
* microseconds, so the run lasts 2 ms and the current is the mean of its last
* 0.5 ms. Gear integration, because the trapezoidal rule rang at +/-13 uA
* from step to step on the decoupling at these long steps.
.option method=gear
.control
set filetype = ascii
save v(vdd) i(Vsupply) v(rfin) v(rfout)
tran 10n 2m 0 20u
write off_tran.raw v(vdd) i(Vsupply) v(rfout)

op
ac lin 1 0.9e9 0.9e9
write off_ac.raw v(rfin) v(rfout)
.endc
.end
