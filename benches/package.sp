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

* Two copies of the macro, because each extracted copy takes about 1 GB of
* ngspice's memory and five copies at four corners at once ran the machine
* out of memory (doc/failures.rst, section 29). The packaged copy serves every
* packaged figure in turn: the .control block below changes its sources and
* its port-2 termination between the analyses.

* packaged copy. Vs drives the port through 50 ohm (noiseless, so that NF is
* referred to a 290 K source in the post script). Port 2 is behind 10 nF on
* rfout, as in the ac bench: Rt is opened for the band and noise runs, where
* the mixer load alone loads rfout, and is 50 ohm for the two K runs, where Vt
* drives port 2 in the reverse one. Vdd carries the supply ripple.
Vdd     supply 0 dc {vdd} ac 0
Vs      src 0 dc 0 ac 1
Rs      src port 50 noisy=0
xp      port rfout supply drive packaged
Cb      rfout out 10n
Rt      out vt 1e12 noisy=0
Vt      vt 0 dc 0 ac 0

* die copy: supply rejection of the die alone, ripple at its vdd pin, ideal
* grounds, the port in 50 ohm
Vddd    vddd 0 dc {vdd} ac 1
Rsd     rfind 0 50
Rend    drive end 1k
xd      rfind rfoutd end vddd 0 0 hf_lna
Cld     rfoutd 0 0.5p
Rld     rfoutd 0 1k

.control
op
write package_op.raw v(rfout) v(rfoutd)

* band, 0.4 to 1.0 GHz in 10 MHz steps: gain and S11 of the packaged copy,
* supply rejection of the die copy
ac lin 61 0.4e9 1.0e9
write package_band.raw v(src) v(port) v(rfout) v(rfoutd)

noise v(rfout) Vs lin 61 0.4e9 1.0e9 1
setplot previous
write package_noise.raw inoise_spectrum

* ripple at the package's supply, the port in 50 ohm
alter Vs acmag = 0
alter Vdd acmag = 1
ac lin 61 0.4e9 1.0e9
write package_supply.raw v(rfout)

* stability, 10 MHz to 10 GHz, both ports in 50 ohm: forward, then reverse
alter Vdd acmag = 0
alter Rt = 50
alter Vs acmag = 1
ac dec 50 10e6 10e9
write package_forward.raw v(src) v(port) v(out)

alter Vs acmag = 0
alter Vt acmag = 1
ac dec 50 10e6 10e9
write package_reverse.raw v(vt) v(port) v(out)
.endc
.end
