cubic behind a coupling capacitor
* ------------------------------------------------------------------------------
* cubic.sp   Behavioural cubic driven at five tone amplitudes
* ------------------------------------------------------------------------------

.param a1      = 2
.param a3      = -20
.param freq    = 900meg
.param cc      = 20p
.param rterm   = 50
.param rsource = 50
.param rload   = 1k

.subckt stage port y
cc port x {cc}
rt x    0 {rterm}
by y    0 v = a1 * v(x) + a3 * v(x) * v(x) * v(x)
rl y    0 {rload}
.ends

* source EMF amplitudes of 40 to 200 mV put 20 to 100 mV on the port
vs1 src1 0     dc 0 sin(0 0.04 {freq})
rs1 src1 port1 {rsource}
x1  port1 y1   stage
vs2 src2 0     dc 0 sin(0 0.08 {freq})
rs2 src2 port2 {rsource}
x2  port2 y2   stage
vs3 src3 0     dc 0 sin(0 0.12 {freq})
rs3 src3 port3 {rsource}
x3  port3 y3   stage
vs4 src4 0     dc 0 sin(0 0.16 {freq})
rs4 src4 port4 {rsource}
x4  port4 y4   stage
vs5 src5 0     dc 0 sin(0 0.20 {freq})
rs5 src5 port5 {rsource}
x5  port5 y5   stage

* the step is held at 1/64 of a period
.control
tran 17.36p 34.5n 0 17.36p
write cubic.raw v(port1) v(y1) v(port2) v(y2) v(port3) v(y3) v(port4) v(y4) v(port5) v(y5)
.endc

.end
