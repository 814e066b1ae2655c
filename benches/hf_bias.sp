hf_bias start-up on a supply ramp and after an enable edge
* ------------------------------------------------------------------------------
* hf_bias.sp   Start-up, enable restart and off current of the bias
* ------------------------------------------------------------------------------

.include ip/hf_bias.spice

.param ramp_us    = 10
.param en_us      = 40
.param en_follows = 1

vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
xdut    vbp vbb vb4 vbn en vdd 0 hf_bias

* ------------------------------------------------------------------------------
* Enable drive
* ------------------------------------------------------------------------------

* en through 1 kohm with 1 ns edges. It follows the supply in the first run,
* and is held low until en_us in the second.
ven     enable 0 pwl(0 0 {ramp_us*1u} {vdd*en_follows} {en_us*1u} {vdd*en_follows}
+                    {en_us*1u + 1n} {vdd})
ren     enable en 1k

* ------------------------------------------------------------------------------
* Reference loads, as the blocks filter them
* ------------------------------------------------------------------------------

* vbp into Mp's gate filter in hf_match
xrgp    vbp gp 0        sky130_fd_pr__res_high_po w=0.69 l=40
xcgp    gp vdd          sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vbb into the bleed's gate coupling in hf_cancel, x taken as ground
xrgb    vbb gb 0        sky130_fd_pr__res_high_po w=0.69 l=40
xccb    0 gb            sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vb4 into M4's bias return and coupling capacitor, z taken as ground
xrb4    vb4 g4 0        sky130_fd_pr__res_high_po w=0.69 l=40
xcc4    0 g4            sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* vbn into M5's gate filter
xrg5    vbn g5 0        sky130_fd_pr__res_high_po w=0.69 l=40
xcg5    g5 0            sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Copy of Rs
* ------------------------------------------------------------------------------

* The post script reads Rs, and Rb of the same size, from this copy at the
* corner's process and temperature. Its size must follow XRS and XRB.
xcopy   copy 0 0        sky130_fd_pr__res_high_po w=1.41 l=6.545
icopy   0 copy 50u

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* The released injector passes picoamperes to nanoamperes. After the en edge
* the trapezoidal rule leaves kick ringing by about 1 mV from step to step, and
* the default reltol leaves about 0.3 mV across XRS, so Gear and a tight
* reltol are used.
.options method=gear reltol=1e-5

.control
set filetype = ascii

* en high through the ramp
save v(vdd) i(vsupply) v(en) v(copy) v(xdut.tail) v(xdut.kick) v(xdut.ngate) v(xdut.sense)
tran 20n 50u 0 50n
write hf_bias_ramp.raw

* en rising after the ramp, with the saves given again because reset drops them
alterparam en_follows = 0
reset
save v(vdd) i(vsupply) v(en) v(copy) v(xdut.tail) v(xdut.kick) v(xdut.ngate) v(xdut.sense)
tran 20n 80u 0 50n
write hf_bias_enable.raw
.endc
.end
