haulfront tone bench: start-up, quiet output and 900 MHz gain
* ------------------------------------------------------------------------------
* tone.sp   Supply start-up, quiet window and a 900 MHz tone
* ------------------------------------------------------------------------------

.include ip/hf_lna.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* ramp 1 us, settle to 2.5 us, 10 mV step at the EMF, quiet window
* 100 to 150 ns after the step, then a -30 dBm tone (20 mV EMF)
.param ramp  = 1u
.param tstep = 2.5u
.param tquiet = {tstep + 100n}
.param ttone = {tstep + 160n}

Vdd     vdd 0 pwl(0 0 {ramp} {vdd})

* en rides up with the supply through 1 kohm
Ven     drive 0 pwl(0 0 {ramp} {vdd})
Ren     drive en 1k

* step and tone share one source through 50 ohm, with 50 ps edges
Vstep   src mid pwl(0 0 {tstep} 0 {tstep + 50p} 10m)
Vtone   mid 0 sin(0 20m 900e6 {ttone} 0 0)
Rs      src rfin 50
xdut    rfin rfout en vdd 0 0 hf_lna
Cl      rfout 0 0.5p
Rl      rfout 0 1k

* Time-step clock. Its corners every 10 ps from the quiet window on hold the solver to
* fine steps in the quiet window and the tone, while the ramp takes 1 ns steps.
Vclock  clock 0 pwl(0 0 10p 1 20p 0) r=0 td={tquiet}

.control
save v(rfin) v(rfout) v(vdd)
tran 10p 2.72u 0 1n
write tone.raw v(rfin) v(rfout) v(vdd)
.endc
.end
