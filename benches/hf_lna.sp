haulfront hf_lna bench: supply impedance of the macro behind its bonds
* ------------------------------------------------------------------------------
* hf_lna.sp   Supply impedance at the die, vdd to vss, in the package
* ------------------------------------------------------------------------------

.include ip/hf_lna.spice

.param bond = 1n
.param wire = 0.05

* ------------------------------------------------------------------------------
* Package
* ------------------------------------------------------------------------------

* Every supply and ground pin has its own 1 nH bond to the ideal supply or the
* board's ground, two of them on vss_in, as in the package bench. Each bond
* carries the 0.05 ohm of its wire, which keeps the two vss_in bonds from
* forming a loop of zero resistance at DC.
Vsupply supply 0     {vdd}
Lvdd    supply vdd1  {bond}
Rvdd    vdd1 vdd     {wire}
Lvss    vss1 0       {bond}
Rvss    vss vss1     {wire}
Lin1    vssin1 0     {bond}
Rin1    vss_in vssin1 {wire}
Lin2    vssin2 0     {bond}
Rin2    vss_in vssin2 {wire}

* rfin through its bond into the 50 ohm source, rfout into the mixer load, en
* high through 1 kohm
Lrf     port rfin    {bond}
Rport   port 0       50
Ven     drive 0      {vdd}
Ren     drive en     1k
xdut    rfin rfout en vdd vss vss_in hf_lna
Cl      rfout 0      0.5p
Rl      rfout 0      1k

* 1 A of AC current from the die's vss to its vdd, so v(vdd) - v(vss) is the
* impedance in ohm
Itest   vss vdd      dc 0 ac 1

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
op
let supply_ma = -i(vsupply) * 1000
echo "supply_ma = $&supply_ma"
write hf_lna_op.raw v(rfout) i(vsupply)

ac dec 200 10e6 10e9
write hf_lna_z.raw v(vdd) v(vss)
.endc
.end
