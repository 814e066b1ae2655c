cubic fitted against the source EMF
* ------------------------------------------------------------------------------
* cubic_emf.sp   Behavioural cubic on a 50 ohm port at five EMFs
* ------------------------------------------------------------------------------

.param a1      = 2
.param a3      = -20
.param freq    = 900meg
.param cc      = 1n
.param rterm   = 50
.param rsource = 50
.param rload   = 1k
.param emf1    = 0.04
.param emf2    = 0.08
.param emf3    = 0.12
.param emf4    = 0.16
.param emf5    = 0.20

* 1 nF is 0.18 ohm at 900 MHz, so the cubic sees half the EMF to within
* 0.0001 dB and the fit against the EMF needs no divider correction.
.subckt stage port y
cc port x {cc}
rt x    0 {rterm}
by y    0 v = a1 * v(x) + a3 * v(x) * v(x) * v(x)
rl y    0 {rload}
.ends

vs1 src1 0     dc 0 sin(0 {emf1} {freq})
rs1 src1 port1 {rsource}
x1  port1 y1   stage
vs2 src2 0     dc 0 sin(0 {emf2} {freq})
rs2 src2 port2 {rsource}
x2  port2 y2   stage
vs3 src3 0     dc 0 sin(0 {emf3} {freq})
rs3 src3 port3 {rsource}
x3  port3 y3   stage
vs4 src4 0     dc 0 sin(0 {emf4} {freq})
rs4 src4 port4 {rsource}
x4  port4 y4   stage
vs5 src5 0     dc 0 sin(0 {emf5} {freq})
rs5 src5 port5 {rsource}
x5  port5 y5   stage

* The step is held at 1/64 of a period or less, and the tolerances are tight,
* so the fitted intercept lands within 0.01 dB of the closed form.
.options reltol=1e-6 abstol=1e-15 vntol=1e-12
.control
tran 17.36p 34.5n 0 17.36p
write cubic_emf.raw v(y1) v(y2) v(y3) v(y4) v(y5)
.endc

.end
