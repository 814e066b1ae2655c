hf_rail supply ripple on the bleed's rail
* ------------------------------------------------------------------------------
* hf_rail.sp   Attenuation from vdd to vddb under the bleed's current
* ------------------------------------------------------------------------------

.include ip/hf_rail.spice

* ripple on the supply
Vdd     vdd 0 dc {vdd} ac 1

xdut    vdd vddb 0 hf_rail

* The bleed is a DC load of 2.4 mA with no admittance of its own, so the
* figure is the filter's alone.
Ibleed  vddb 0 2.4m

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* The supply current of the AC runs is the capacitor's alone.
.control
save v(vdd) v(vddb) i(Vdd)
op
let drop_mv  = (v(vdd) - v(vddb)) * 1e3
let rail_ohm = drop_mv / 2.4
echo "vddb_v = $&v(vddb)"
echo "rail_ohm = $&rail_ohm"

ac lin 1 100e6 100e6
let rail_pf = imag(-i(Vdd) / v(vddb)) / (2 * pi * 100e6) * 1e12
echo "rail_pf = $&rail_pf"

ac lin 1 400e6 400e6
let atten_400 = vdb(vddb)
echo "atten_400_db = $&atten_400"

ac lin 1 1e9 1e9
let atten_1000 = vdb(vddb)
echo "atten_1000_db = $&atten_1000"
.endc
.end
