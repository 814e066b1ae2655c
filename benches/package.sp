haulfront package bench: the macro behind its bonds, pad and decoupling
* ------------------------------------------------------------------------------
* package.sp   Macro in a package: K, match, gain, noise, supply
* ------------------------------------------------------------------------------

.include ip/hf_lna.spice

.param bond = 1n
.param pad  = 150f
.param wire = 0.05

* ------------------------------------------------------------------------------
* Package
* ------------------------------------------------------------------------------

* rfin through its bond and the pad, every supply and ground pin through its
* own bond to the ideal supply or the board's ground. vss_in has two pins, one
* on each side of rfin, so two bonds. The source and the load are referred to
* the board's ground. A bond is 1 nH with the 0.05 ohm of about 1 mm of 25 um
* gold wire, which also keeps the two vss_in bonds from forming a loop of zero
* resistance at DC.
.subckt packaged port rfout supply drive
Lin     port in        {bond}
Rin     in rfin        {wire}
Cpad    rfin vss_in    {pad}
Lvdd    supply vdd1    {bond}
Rvdd    vdd1 vdd       {wire}
Lvss    vss1 0         {bond}
Rvss    vss vss1       {wire}
Lin1    vssin1 0       {bond}
Rin1    vss_in vssin1  {wire}
Lin2    vssin2 0       {bond}
Rin2    vss_in vssin2  {wire}
Ren     drive en       1k
xdie    rfin rfout en vdd vss vss_in hf_lna
Cl      rfout 0        0.5p
Rl      rfout 0        1k
.ends packaged

Ven     drive 0 {vdd}

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------

* s: gain, S11 and noise, with a noiseless source so that NF is referred to a
* 290 K source in the post script
Vdds    supplys 0 {vdd}
Vs      srcs 0 dc 0 ac 1
Rs      srcs ports 50 noisy=0
xs      ports rfouts supplys drive packaged

* a, b: two-port copies for K, port 2 behind 10 nF on rfout, as in the ac bench
Vdda    supplya 0 {vdd}
Va      srca 0 dc 0 ac 1
Rsa     srca porta 50
xa      porta rfouta supplya drive packaged
Cba     rfouta outa 10n
Rpa     outa 0 50

Vddb    supplyb 0 {vdd}
Vb      srcb 0 dc 0 ac 1
Rsb     portb 0 50
xb      portb rfoutb supplyb drive packaged
Cbb     rfoutb outb 10n
Rpb     srcb outb 50

* p: supply ripple at the package's supply, the port in 50 ohm
Vddp    supplyp 0 dc {vdd} ac 1
Rsp     portp 0 50
xp      portp rfoutp supplyp drive packaged

* d: supply rejection of the die alone, ripple at its vdd pin, ideal grounds
Vddd    vddd 0 dc {vdd} ac 1
Rsd     rfind 0 50
Rend    drive end 1k
xd      rfind rfoutd end vddd 0 0 hf_lna
Cld     rfoutd 0 0.5p
Rld     rfoutd 0 1k

.control
op
write package_op.raw v(rfouts) v(rfouta) v(rfoutb) v(rfoutp) v(rfoutd)

* band, 0.4 to 1.0 GHz in 10 MHz steps
ac lin 61 0.4e9 1.0e9
write package_band.raw v(srcs) v(ports) v(rfouts) v(rfoutp) v(rfoutd)

* stability, 10 MHz to 10 GHz
ac dec 50 10e6 10e9
write package_wide.raw v(srca) v(porta) v(outa) v(srcb) v(portb) v(outb)

noise v(rfouts) Vs lin 61 0.4e9 1.0e9 1
setplot previous
write package_noise.raw inoise_spectrum
.endc
.end
