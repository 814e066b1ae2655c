hf_decap capacitance and damping seen from the supply
* ------------------------------------------------------------------------------
* hf_decap.sp   Capacitance and series resistance at 100 MHz
* ------------------------------------------------------------------------------

.include ip/hf_decap.spice

Vdd     vdd 0 dc {vdd} ac 1

xdut    vdd 0 hf_decap

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* With 1 V on vdd the block's impedance is 1 / I. The imaginary part gives the
* capacitance whatever the series resistance, and the real part the damping.
.control
save i(Vdd)
ac lin 1 100e6 100e6
let impedance   = -1 / i(Vdd)
let decap_pf    = -1 / (2 * pi * 100e6 * imag(impedance)) * 1e12
let damping_ohm = real(impedance)
echo "decap_pf = $&decap_pf"
echo "damping_ohm = $&damping_ohm"
.endc
.end
