haulfront bias start-up on a supply ramp
* ------------------------------------------------------------------------------
* startup.sp   Bias start-up on a supply ramp
* ------------------------------------------------------------------------------

.param ramp_us = 10
.param en_us   = 0
.param en_time = {en_us}
.param kick_ua = 0
.param kick_us = {max(ramp_us, en_time) + 5}

* Steps scale with the ramp, so the 1 ms ramp takes no more points than the
* 10 us one.
.csparam step_time = {ramp_us*2n}
.csparam max_time  = {ramp_us*5n}
.csparam stop_time = {(max(ramp_us, en_time) + 40)*1u}

.include ip/hf_lna.spice

* ------------------------------------------------------------------------------
* Amplifier and loads
* ------------------------------------------------------------------------------

xdut    rfin rfout en vdd 0 0 hf_lna
vport   port 0 0
rport   port rfin 50
cload   rfout 0 0.5p
rload   rfout 0 1k
vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

* en through 1 kohm. With en_us at 0 it rides up with the supply; otherwise
* it rises in 1 ns at en_us, with the supply long settled.
ben     drive 0 v = v(vdd) * min(max((time - en_time*1u) / 1n, 0), 1)
ren     drive en 1k

* ------------------------------------------------------------------------------
* Start pulse
* ------------------------------------------------------------------------------

* 20 uA into the multiplier's diode node for 5 us, 5 us after the ramp. It is
* zero in the first run.
ikick 0 xdut.xbias.ngate pwl(0 0 {kick_us*1u} 0 {kick_us*1u + 0.1u} {kick_ua*1u}
+ {kick_us*1u + 5u} {kick_ua*1u} {kick_us*1u + 5.1u} 0)

* ------------------------------------------------------------------------------
* Copy of Rb
* ------------------------------------------------------------------------------

* The post script reads Rb, and the start-up resistor of the same size, from
* this copy at the corner's process and temperature. Its size must follow XRB
* in hf_bias.
xcopy copy 0 0 sky130_fd_pr__res_high_po w=1.41 l=6.545
icopy 0 copy 50u

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set filetype = ascii
save v(vdd) i(vsupply) v(copy) v(xdut.xbias.tail) v(xdut.xbias.kick) v(xdut.xbias.ngate)

* ramp alone
tran $&step_time $&stop_time 0 $&max_time
write startup_ramp.raw

* ramp and pulse
alterparam kick_ua = 20
reset
tran $&step_time $&stop_time 0 $&max_time
write startup_kick.raw
.endc
