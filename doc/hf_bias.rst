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
is a low-impedance diode node (about 1.5 to 4 kohm), and the consumers filter
vbb and vbn beside their own devices. The pfet diodes of vbp and vbb are fed
from a low-density sink mirror (XM13, XM14, l = 4 um) because vbp falls to
0.13 V at ss_cold and a sink at the core density would leave saturation there.

The references are listed below, with their voltages at tt, 1.8 V and 27 C.
A consumer repeats the unit device, and for vbb divides the resistor by the
same count.

====== =================================================================== ======= =======
Output Unit device (diode-connected in hf_bias)                            Current Voltage
====== =================================================================== ======= =======
vbp    pfet_01v8 w=10 l=0.5 nf=2, source at vdd                            100 uA  0.45 V
vbb    pfet_01v8 w=10 l=0.5 nf=2, source at vdd through 1 kohm res_high_po 100 uA  0.33 V
vbn    nfet_01v8 w=5 l=0.5, source at vss                                  100 uA  0.90 V
vb4    nfet_01v8 w=5 l=0.15, body at source, source on 3.2 kohm to vss     125 uA  1.23 V
====== =================================================================== ======= =======

The vb4 branch is a replica of one finger of the output follower M4, with its
source node (level) at 0.40 V, so rfout sits at the same voltage. The bias
draws 0.55 mA at tt, which covers the core, the sink mirror, the start-up sense
branch and the four references.

2 Start-up
----------

With no current the multiplier does not rest at the rails. At ss, 1.62 V and
-40 C the idle core holds pgate about 0.8 V below vdd and ngate near 0.4 V. A
diode-connected nfet from pgate to ngate barely conducts there, and left the
core near 1 nA 30 us after a 10 us ramp. The start-up therefore senses the core
instead. XS1 copies 3 uA of the core current into the
long diode XS2. While the core is off, sense sits near ground and the injector
XS3 drives current through XRS into ngate. Once the core runs, sense rises to
1.15 to 1.34 V and XS3 is below its threshold. A 0.8 pF MIM capacitor (XCs)
holds sense at ground while vdd ramps, because XS3's gate capacitance would
otherwise lift sense to XS2's threshold, where XS3 injects almost nothing at
ss and -40 C (doc/failures.rst, section 12).

The injector carries at most 0.7 nA after start-up at the four corners (6 nA at
ff, -40 C, 1.98 V with high resistors). On a 1 ms ramp the core reaches half its
current at a supply of 1.14 to 1.29 V. After a 1 us ramp the drawn block, extracted,
starts 0.96 us after the ramp begins at ss_cold, with up to 13 mV (7 uA) across
XRS, and rfout settles by 2 us. That run is the tone testbench at ss_cold,
lengthened to 8 us with the tone off, on the extracted netlists.

3 Operating points
------------------

The table gives the schematic's currents and voltages at the four sign-off
corners, taken from the settled end of a 10 us supply ramp.

================ ======== ======== ======== ========
Quantity         tt       ss_hot   ss_cold  ff_cold
================ ======== ======== ======== ========
Rb (ohm)         1785     2073     1963     1500
core (uA)        50.2     46.5     33.4     51.9
gm Rb of XM1     0.846    0.844    0.851    0.858
vbp (uA / V)     101 /    93.2 /   65.7 /   105.6 /
                 0.454    0.341    0.248    0.570
vbb (uA / V)     101 /    91.4 /   64.7 /   105.0 /
                 0.333    0.215    0.164    0.464
vbn (uA / V)     99.9 /   92.4 /   66.1 /   103.7 /
                 0.900    0.905    0.880    0.891
vb4 (uA / V)     124.9 /  114.3 /  82.6 /   130.2 /
                 1.233    1.274    1.150    1.132
level (V)        0.400    0.426    0.291    0.349
supply (uA)      555      510      363      577
================ ======== ======== ======== ========

The vbp and vbb rows were taken again after both units were widened to two
fingers (section 5). The vbb sink reads 2 to 3% below its mirror ratio at
ss_hot and ss_cold, where its drain sits at 0.16 to 0.22 V. vbn and vb4 hold
their ratio within 2% at every corner.

4 Start-up testbench
--------------------

The startup testbench ramps vdd from 0 V over ramp_us (10 and 1000) and runs the
whole amplifier twice. The first run is the ramp alone. The second adds 20 uA
into ngate for 5 us, starting 5 us after the ramp, which forces the multiplier
on. Both runs end 40 us after the ramp and are read over their last 10 us. The
time step scales with the ramp, so both ramps take about 250 to 1000 points.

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
sign-off corner and at each of the nine crossings (doc/crossings.rst), so a
bias dead in both runs cannot read a ratio near 1 at any corner. A start-up injector that
never turns off still reads a ratio of 1, and is seen in startup_ua instead.

The results below were taken on the schematic of the whole amplifier with
``signoff sim signoff/haulfront.toml startup --corner CORNER --at ramp_us=N``.
The power column was taken again on the circuit as committed with this
document, the run times on the first cut. The run time is the wall time of one
run of the testbench with its post script, on one ngspice thread.

========= ======= ========== ======= ============ ======== ========
Corner    ramp_us bias_ratio bias_ua startup_ua   power_mw Run time
========= ======= ========== ======= ============ ======== ========
tt        10      1.000      50.16   2.9e-5       24.11    4.4 s
tt        1000    1.000      50.16   2.9e-5       24.11    2.2 s
ss_hot    10      1.000      46.55   2.7e-6       18.98    4.1 s
ss_hot    1000    1.000      46.55   2.7e-6       18.98    1.9 s
ss_cold   10      1.000      33.43   8.4e-7       13.20    4.6 s
ss_cold   1000    1.000      33.43   8.4e-7       13.20    2.2 s
ff_cold   10      1.000      51.93   7.0e-4       29.30    3.8 s
ff_cold   1000    1.000      51.93   7.0e-4       29.30    1.9 s
========= ======= ========== ======= ============ ======== ========

With XS3 removed the ratio falls below 2e-5 at every corner and both ramps,
because the multiplier does not start through its node capacitances even on
the 10 us ramp. With the gate of XS3 tied to vss the ratio stays at 1 and
startup_ua reads 22 uA at tt.

5 Limits
--------

The vbp and vbb units are two fingers of pfet_01v8 w=5 l=0.5. The kit's pfet
threshold is near 1 V, so a single w=5 l=1 finger needs 1.77 V of source-gate
voltage at 100 uA, which would leave vbb below ground at 1.8 V. The two-finger
units need about 1.35 V at tt, which leaves vbp at 0.25 V and vbb at 0.16 V at
ss_cold. The load in hf_match and the bleed in hf_cancel each repeat their unit
24 times, the bleed with four 168 ohm resistors in parallel for the 1 kohm
degeneration divided by 24.

The startup testbench was also run outside sign-off at seven crossings of the
ranges, with the earlier single-finger vbp unit and the eight-finger l=1 vbb
unit: ff at 85 C with 1.62 V and with 1.98 V; ss at -40 C with 1.98 V; ss at
-40 C and 1.62 V with low resistors; ff at -40 C and 1.98 V with high
resistors; tt with high and with low resistors. The multiplier started on both
ramps at all of them. Those units left vbp at 0.13 and 0.08 V at ff, 85 C,
1.62 V and at ss, -40 C, 1.62 V with low resistors. The crossings have not been
run again with the two-finger units.
