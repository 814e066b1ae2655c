haulfront blocker bench: desense of a weak tone under a strong one
* ------------------------------------------------------------------------------
* blocker.sp   Wanted tone at 900 MHz under a 1.7 GHz blocker
* ------------------------------------------------------------------------------

.include ip/hf_lna.spice

* -60 dBm and -15 dBm available from 50 ohm, EMF = sqrt(8 x 50 ohm x P)
.param wanted_emf  = 632.46u
.param blocker_emf = 112.47m

Vdd     vdd 0 {vdd}

* en high through 1 kohm, as a logic driver holds it
Ven     drive 0 {vdd}
Ren     drive en 1k

* ------------------------------------------------------------------------------
* Three copies
* ------------------------------------------------------------------------------

* a: wanted and blocker, b: blocker alone, c: wanted alone. The wanted tone
* under the blocker is read from a - b, so the blocker, its products and the
* slow shift of every coupling capacitor's charge cancel out of the window.
Vwa     wa 0 sin(0 {wanted_emf} 900e6)
Vba     srca wa sin(0 {blocker_emf} 1.7e9)
Rsa     srca rfina 50
xduta   rfina rfouta en vdd 0 0 hf_lna
Cla     rfouta 0 0.5p
Rla     rfouta 0 1k

Vbb     srcb 0 sin(0 {blocker_emf} 1.7e9)
Rsb     srcb rfinb 50
xdutb   rfinb rfoutb en vdd 0 0 hf_lna
Clb     rfoutb 0 0.5p
Rlb     rfoutb 0 1k

Vwc     srcc 0 sin(0 {wanted_emf} 900e6)
Rsc     srcc rfinc 50
xdutc   rfinc rfoutc en vdd 0 0 hf_lna
Clc     rfoutc 0 0.5p
Rlc     rfoutc 0 1k

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Both tones start from the operating point. 50 ns of settling, then a 30 ns
* window that holds 27 periods of 900 MHz and 51 of 1.7 GHz, on a uniform
* 10 ps grid.
.control
save v(srca) v(srcb) v(srcc) v(wa) v(rfouta) v(rfoutb) v(rfoutc)
tran 10p 80n 0 10p
linearize v(srca) v(srcb) v(srcc) v(wa) v(rfouta) v(rfoutb) v(rfoutc)
write blocker.raw v(srca) v(srcb) v(srcc) v(wa) v(rfouta) v(rfoutb) v(rfoutc)
.endc
.end
