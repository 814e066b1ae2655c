port match cases
* ------------------------------------------------------------------------------
* s11_port.sp   Loads on a 50 ohm port driven at 900 MHz
* ------------------------------------------------------------------------------

vs1 src1  0     dc 0 ac 1
rs1 src1  port1 50
rl1 port1 0     100

vs2 src2  0     dc 0 ac 1
rs2 src2  port2 50
rl2 port2 0     100
cl2 port2 0     2p

.control
ac lin 1 900meg 900meg
write s11_port.raw v(port1) v(src1) v(port2) v(src2)
.endc

.end
