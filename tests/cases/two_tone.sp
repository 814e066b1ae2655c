two-tone cubic on a 50 ohm port
* ------------------------------------------------------------------------------
* two_tone.sp   Behavioural cubic driven by 900 and 910 MHz
* ------------------------------------------------------------------------------

.param a1      = 2
.param a3      = -20
.param f1      = 900meg
.param f2      = 910meg
.param emf1    = 0.04
.param emf2    = 0.02
.param rterm   = 50
.param rsource = 50
.param rload   = 1k

* The tones are 25 and 31 dB below the 1.25 dBm intercept, and unequal so
* that a swapped tone in the intercept reads 3 dB off.
vs1 src  mid  dc 0 sin(0 {emf1} {f1})
vs2 mid  0    dc 0 sin(0 {emf2} {f2})
rs  src  port {rsource}
rt  port 0    {rterm}
by  y    0    v = a1 * v(port) + a3 * v(port) * v(port) * v(port)
rl  y    0    {rload}

* The step is held at 10 ps, about 1/109 of a period at 920 MHz, so the IM3
* products 56 dB under the tones are resolved to well under 0.01 dB.
.options reltol=1e-6 abstol=1e-15 vntol=1e-12
.control
tran 10p 110n 0 10p
write two_tone.raw v(port) v(y)
.endc

.end
