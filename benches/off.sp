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

* The current is read as the mean over the last 5 us of a 20 us run, long after
* every node has settled. The off state comes from the transient, not from an
* operating point that may have settled anywhere.
.control
set filetype = ascii
save v(vdd) i(Vsupply) v(rfin) v(rfout)
tran 10n 20u 0 50n
write off_tran.raw v(vdd) i(Vsupply) v(rfout)

op
ac lin 1 0.9e9 0.9e9
write off_ac.raw v(rfin) v(rfout)
.endc
.end
