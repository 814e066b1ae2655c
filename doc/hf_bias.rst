hf_bias bias generator
======================

1 Design
--------

hf_bias is a constant-gm beta multiplier with four mirror references. The core
(XM1 to XM4) runs 50 uA in each branch at tt. XM2 is four times XM1 and its
source sits on Rb, a res_high_po of 1.79 kohm, so the transconductance of XM1
is set by Rb alone. Rb is the same resistor type as the feedback resistor Rf,
which keeps gm1 Rf, and with it the gain, steady over process and
temperature. The core runs near gm/I = 10, the density of M1. Its currents
move with the constant-gm law (33 to 52 uA over the corners) while gm Rb of XM1
stays within 0.844 to 0.858.

Each reference is a diode-connected unit device fed by a mirror of the core.
The core never sees the loads on the references, so the gate capacitance and
filters of the other blocks do not touch the loop or its start-up. Every output
is a low-impedance diode node (about 0.9 to 2.3 kohm over the corners), and
every consumer filters its line through 20 kohm beside its own devices. The
pfet diodes of vbp and vbb are fed from a low-density sink mirror (XM13, XM14,
l = 4 um) because vbp falls to 0.25 V at ss_cold and a sink at the core
density would leave saturation there.

The block has the ports below. An enable input turns the whole amplifier off
(section 7).

====== ========= ==============================================================
Port   Direction Description
====== ========= ==============================================================
vbp    output    bias of the load Mp in hf_match
vbb    output    bias of the bleed in hf_cancel
vb4    output    bias of the output follower M4 in hf_outbuf
vbn    output    bias of the output sink M5 in hf_outbuf
en     input     enable, 1.8 V CMOS, high for on
vdd    supply    1.62 to 1.98 V
vss    ground    substrate and return
====== ========= ==============================================================

The references are listed below, with their currents and voltages at tt,
1.8 V and 27 C (section 3).

====== =============================================================== ======= =======
Output Unit device (diode-connected in hf_bias)                        Current Voltage
====== =============================================================== ======= =======
vbp    pfet_01v8 w=10 l=0.5 nf=2, source at vdd                        101 uA  0.45 V
vbb    pfet_01v8 w=5 l=0.18, source through XRD to vdd                 102 uA  0.66 V
vbn    nfet_01v8 w=5 l=0.25, source at vss                             100 uA  0.86 V
vb4    nfet_01v8 w=10 l=0.15 nf=2, body at source, source on level     124 uA  1.35 V
====== =============================================================== ======= =======

The vbb voltage in this table and in section 3 was taken before XRD was
added, which lowers it by about 0.1 V (section 6).

Each consumer repeats its unit device, as in the table below. The currents
are the plain column of ``make stress``, the schematic's operating point at tt.

====== ======================== ======================== ========
Output Consumer                 Units                    Current
====== ======================== ======================== ========
vbp    Mp in hf_match           24, 240 um in 48 fingers 2.28 mA
vbb    the bleed in hf_cancel   24, 120 um in 24 fingers 2.28 mA
vbn    sink M5 in hf_outbuf     34, 170 um in 34 fingers 3.20 mA
vb4    follower M4 in hf_outbuf 24, 240 um in 48 fingers 3.77 mA
====== ======================== ======================== ========

The vb4 branch is a replica of two fingers of the output follower M4. Its
source node (level) is held by XD4, a diode-connected nfet_01v8_lvt of 16
fingers (80 by 1 um) that carries the replica's current. On the schematic the
level sits at 0.56 to 0.60 V over the corners, and rfout within 20 mV of it. A
resistor at level carried the constant-gm current, so the level fell with the
resistor corner, to about 0.3 V at ss_cold (design failures, section 17). The
bias draws 0.56 mA at tt, which covers the core, the sink mirror, the start-up
sense branch and the four references.

2 Start-up
----------

With no current the multiplier does not rest at the rails. At ss, 1.62 V and
-40 C the idle core holds pgate about 0.8 V below vdd and ngate near 0.4 V. A
diode-connected nfet from pgate to ngate barely conducts there, and left the
core near 1 nA 30 us after a 10 us ramp. The start-up therefore senses the
core instead. XS1 copies 3 uA of the core current into the long diode XS2.
While the core is off, sense sits near ground and the injector XS3 drives
current through XRS into ngate. Once the core runs, sense rises to
1.15 to 1.34 V and XS3 is below its threshold. A 0.8 pF MIM capacitor (XCs)
holds sense at ground while vdd ramps, because XS3's gate capacitance would
otherwise lift sense to XS2's threshold, where XS3 injects almost nothing at
ss and -40 C (design failures, section 12).

The injector carries at most 0.7 nA after start-up at the four corners, both on
the schematic (section 4) and on the extracted block, whose startup_release row
reads 6.98e-4 uA at ff_cold. The core and the start-up are unchanged from the
previous circuit, before the re-centring for the antenna port, and the figures
that follow were taken on it and not repeated. The injector carried 6 nA at the
crossing ff, -40 C, 1.98 V with high resistors, and on a 1 ms ramp the core
reached half its current at a supply of 1.14 to 1.29 V. After a 1 us ramp the
drawn block, extracted, started 0.96 us after the ramp began at ss_cold, with
up to 13 mV (7 uA) across XRS, and rfout settled by 2 us. That run is the tone
testbench at ss_cold, lengthened to 8 us with the tone off, on the extracted
netlists.

3 Operating points
------------------

The table gives the schematic's currents and voltages at the four sign-off
corners, taken from the settled end of a 10 us supply ramp (the mean over its
last 10 us). They come from the ramp run of a copy of the startup testbench
that saves the bias nodes and the device currents as well, on the schematic
of the whole amplifier, run by ``signoff sim`` at each corner.

================ ======== ======== ======== ========
Quantity         tt       ss_hot   ss_cold  ff_cold
================ ======== ======== ======== ========
Rb (ohm)         1785     2073     1964     1500
core (uA)        50.2     46.5     33.4     51.9
gm Rb of XM1     0.846    0.844    0.851    0.858
vbp (uA / V)     101.3 /  93.2 /   65.8 /   105.6 /
                 0.454    0.341    0.248    0.570
vbb (uA / V)     102.4 /  94.2 /   66.7 /   106.9 /
                 0.665    0.533    0.412    0.798
vbn (uA / V)     100.0 /  92.5 /   66.2 /   103.7 /
                 0.855    0.850    0.859    0.861
vb4 (uA / V)     124.1 /  112.9 /  80.1 /   129.4 /
                 1.346    1.343    1.415    1.323
level (V)        0.569    0.557    0.603    0.585
supply (uA)      556      512      364      579
================ ======== ======== ======== ========

The vbp and vbb sinks (XM5 and XM7) hold their ratio to XM14 within 2% of
its value at tt at every corner, and vbn holds its ratio to the core within
0.1%. vb4 reads 1.7% under its ratio at tt at ss_hot and 2.5% under it at
ss_cold, where XM11's drain sits 0.28 and 0.21 V below vdd.

4 Start-up testbench
--------------------

The startup testbench ramps vdd from 0 V over ramp_us (10 and 1000) and runs
the whole amplifier twice. The first run is the ramp alone. The second adds 20
uA into ngate for 5 us, starting 5 us after the ramp, which forces the
multiplier on. Both runs end 40 us after the ramp and are read over their last
10 us. The time step scales with the ramp, so both ramps take about 250 to 1000
points.

Currents are taken from node voltages, because extraction renames devices. The
multiplier current is the voltage across Rb (tail) and the start-up current is
the voltage across XRS (kick to ngate). Both are divided by a testbench copy of
Rb that carries 50 uA at the same corner, so XRS and the copy must keep the
size of XRB. The drawn block labels tail, kick, ngate and sense on metal, so
the testbench reaches them in the extracted netlist.

The post script prints the figures below.

=========== ========================================================================
Figure      Meaning
=========== ========================================================================
bias_ratio  multiplier current of the ramp run over that of the pulse-started run
bias_ua     multiplier current of the ramp run
ref_bias_ua multiplier current of the pulse-started run
startup_ua  injector current of the ramp run after start-up
power_mw    vdd times the mean supply current of the ramp run, whole amplifier
=========== ========================================================================

The script fails unless ref_bias_ua is above 10 uA. A multiplier that did not
start leaks nanoamperes, while a running one gives 33 uA or more at every
sign-off corner and gave 32.8 uA or more at each of the nine crossings of the
previous circuit (crossing runs, section 1), so a bias dead in both runs
cannot read a ratio near 1 at any corner. A start-up injector that never
turns off still reads a ratio of 1, and is seen in startup_ua instead.

The results below were taken on the schematic of the whole amplifier, by
``signoff sim`` of the startup testbench with its post script in a
configuration that holds the four schematics and no layout, at each corner with
``--at ramp_us=N``. The run time is the wall time of one such run, with its
post script, on one ngspice thread.

========= ======= ========== ======= ============ ======== ========
Corner    ramp_us bias_ratio bias_ua startup_ua   power_mw Run time
========= ======= ========== ======= ============ ======== ========
tt        10      1.000      50.16   2.9e-5       24.43    3.0 s
tt        1000    1.000      50.16   2.9e-5       24.43    1.6 s
ss_hot    10      1.000      46.55   2.7e-6       19.44    3.2 s
ss_hot    1000    1.000      46.55   2.7e-6       19.44    1.7 s
ss_cold   10      1.000      33.43   8.4e-7       13.98    3.0 s
ss_cold   1000    1.000      33.43   8.4e-7       13.98    1.6 s
ff_cold   10      1.000      51.93   7.0e-4       29.36    3.1 s
ff_cold   1000    1.000      51.93   7.0e-4       29.36    1.6 s
========= ======= ========== ======= ============ ======== ========

On the previous circuit, with XS3 removed, the ratio fell below 2e-5 at every
corner and both ramps, because the multiplier does not start through its node
capacitances even on the 10 us ramp. With the gate of XS3 tied to vss the
ratio stayed at 1 and startup_ua read 22 uA at tt.

5 Limits
--------

The vbp unit is two fingers of pfet_01v8 w=5 l=0.5. The kit's pfet threshold
is near 1 V, so a single w=5 l=1 finger needs 1.77 V of source-gate voltage at
100 uA, which would leave the reference below ground at 1.8 V. The two-finger
unit needs about 1.35 V at tt and leaves vbp at 0.25 V at ss_cold. The vbb unit
is one finger of the bleed, w=5 l=0.18, with only the rail's resistance as
degeneration, because the bleed is a common-source device from x whose noise
shares the signal's path. It needs about 1.14 V at tt, and with the drop across
XRD it leaves vbb at 0.34 V at ss_cold. The load in hf_match and the bleed in
hf_cancel each repeat their unit 24 times.

The startup testbench also runs at the nine crossings of ``make crossings``,
on the extracted blocks. The crossing figures quoted in this document are
those of the previous circuit, on which the multiplier started on both ramps
at every crossing (crossing runs, section 1).

6 vbb reference on the bleed's rail
-----------------------------------

The bleed's source sits on its own filtered rail vddb, fed from vdd through 24
res_high_po units of w=1.41 l=3.0 in parallel (40.4 ohm at tt). At the bleed's
2.4 mA the rail sits about 97 mV below vdd. XM8's source therefore reaches vdd
through XRD, one such unit (969 ohm at tt), which carries XM8's 1/24 share of
the current and drops its source by the same voltage. Both resistances follow
the same sheet, contact and temperature, so the mirror ratio holds at DC over
the corners. XRD must keep exactly the geometry of the rail's unit, because the
ratio rests on identical units.

XRD lowers vbb by 0.08 to 0.12 V. XM7's drain then sits lower, and its
current falls by 0.5 to 0.7%, as in the table below. The other references and
the core do not move (less than 0.001%). The figures are device currents at
the end of the block testbench's ramp run on the schematic, with and without
XRD, in copies of the testbench that save them.

========== =============== =============== ===============
Corner     vbb without XRD vbb with XRD    XM8 current
           V               V               change
========== =============== =============== ===============
tt         0.672           0.561           -0.54%
ss_hot     0.533           0.412           -0.67%
ss_cold    0.422           0.343           -0.63%
ff_cold    0.805           0.709           -0.50%
========== =============== =============== ===============

vddb reads 94.6 mV below vdd at tt in the same run.

7 Enable
--------

en is driven from a 1.8 V CMOS source, through about 1 kohm with 1 ns edges
in the testbench. The inverter of XE1 and XE2 makes its complement enb. With en
high every switch below is off and the block runs as in sections 1 to 3. With
en low the switches hold the whole amplifier off, as in the table below.

====== ========== ====== ==================================================
Switch Node       Gate   Held at, with en low
====== ========== ====== ==================================================
XE3    ngate      enb    vss, so the core carries no current
XE4    pgate      en     vdd, so every mirror of the core is off
XE5    feed       enb    open, so XS3 and XRS carry no current
XE6    sense      enb    vss, so the injector fires when en rises
XE7    vbp        en     vdd, which turns Mp off
XE8    vbb        en     vdd, which turns the bleed off
XE9    vbn        enb    vss, which turns M5 off
XE10   vb4        enb    vss, which turns M4 off
====== ========== ====== ==================================================

The switches carry only leakage, so each is two fingers of 1 by 0.5 um around
its own drain. XE5 is in series with the injector and carries its start-up
current, so it is one finger of 4 by 0.15 um, about 0.84 kohm on at tt and
1.07 kohm at ss_cold, against about 2 kohm of XRS. On a 1 us supply
ramp at ss_cold the core reached half its current 0.895 us after the start of
the ramp, against 0.892 us without XE5, and the peak across XRS fell from 11.4
to 11.2 mV (schematic, plain ngspice runs of the block with the testbench's
loads). XE6 clears sense, which a running core leaves at 1.15 to 1.34 V. Without
it, a 50 ns low pulse on en left sense near 0.6 V at ss_cold, the injector
put only 2.6 mV across XRS, and the core took 9.7 us after the pulse to come
within 1% of its current. With XE6 it took 0.07 us (schematic, same runs).

With en low every pull holds its node within 0.2 uV of its rail at tt and
within 25 uV at ff, 1.98 V, 85 C (schematic, end of a 40 us run with en held
low). When en rises with the supply up, the core restarts through its
injector, with 23 to 52 mV across XRS, and settles within 1% of its current
0.20 to 0.27 us after the edge at the four corners (schematic, the waveform of
the testbench's enable run).

The block testbench (benches/hf_bias.sp) makes two runs. In the first en
follows the supply ramp through 1 kohm, as in the macro. In the second en is
held low through the ramp and rises 40 us after the start. Its post script
prints the figures below, and fails when the core has not started in either
run.

================= ===========================================================
Figure            Meaning
================= ===========================================================
core_ua           multiplier current at the end of the first run
startup_ua        injector current at the end of the first run
enable_core_ua    multiplier current 40 us after en rises
enable_startup_ua injector current 40 us after en rises
off_ua            supply current of the block over the 10 us before en rises
================= ===========================================================

The rows startup_release and enable_release hold both injector currents to at
most 1 uA. The results below are from ``signoff run signoff/hf_bias.toml`` on
the extracted block, which ended in SIGNOFF PASS, and from ``signoff sim
signoff/hf_bias.toml hf_bias --corner ff_cold --at temp=85`` for the leakage
corner (ff, 1.98 V, 85 C, low resistors and capacitors). The off current of the
schematic, from the same testbench with ``--schematic``, is given beside it.

============ ======= ============ ================= ========== ==========
Corner       core_ua startup_ua   enable_startup_ua off_ua     off_ua,
                                                               schematic
============ ======= ============ ================= ========== ==========
tt           50.15   2.9e-5       2.9e-5            6.1e-4     1.5e-4
ss_hot       46.30   2.7e-6       2.7e-6            2.9e-3     1.3e-3
ss_cold      33.20   8.4e-7       8.4e-7            2.4e-4     2.2e-5
ff_cold      52.22   7.0e-4       7.0e-4            3.5e-4     5.5e-5
ff, 85 C     73.96   1.2e-3       1.2e-3            0.029      0.024
============ ======= ============ ================= ========== ==========

The block therefore draws 0.6 nA with en low at tt and 29 nA at ff, 1.98 V,
85 C, against the macro's 1 uA and 10 uA. enable_core_ua equals core_ua at
every corner. The testbench runs with Gear integration and a reltol of 1e-5,
because after the en edge the trapezoidal rule left kick ringing by about 1 mV
from step to step, which read as a negative injector current at ss_hot.

en enters on metal 4 at the left edge of the block, on the en bus of the
routing channel (0 to 1 um in x, 29.25 to 29.75 um in y, in the block's own
coordinates), so that it reaches the outer edge of the macro, in which the
block is placed mirrored. The bus runs the whole width of the block. The
switches, the inverter and XRD are drawn in a lower tier under the short
devices at the left of the bottom row, so the block keeps its width (189.1 um)
and grows by the three channel tracks of en, enb and the shared track of feed
and vddb, to 57.9 um.

The planted fault en_crossed (tests/faults/en_crossed.patch) ties the gate of
the inverter's pull-down XE1 to enb, in the schematic and the drawing alike.
With en low the inverter's pfet then drives the diode-connected XE1, and the
block draws 88.0 uA at tt, 56.3 uA at ss_hot, 45.3 uA at ss_cold, 139.1 uA at
ff_cold and 151.6 uA at ff, 1.98 V, 85 C (block testbench, extracted, in a
patched copy of the project, where DRC and LVS still pass). With en high enb
sits at 0.2 V and the on state is unchanged (core_ua 50.15 uA at tt). A crossed
pull-down on a reference line, such as XE9 gated by en, is not seen with en
low, because the core is already held off and no current reaches the line
(0.15 nA at tt, as without the fault). With en high it takes the whole
reference current of its mirror (97 uA at tt for XE9, with vbn at 0.25 V), so
it breaks the on state instead (schematic, tt).
