haulfront design failures
#########################

Each failure below gives the case, its cause and the fix. Sections 1 to 8 were
met in simulations of the schematic, and the later ones in the layout and its
extraction. Figures name the run that gave them.

1 Noise figure of the first cut
===============================

The first cut (Rf 254 ohm, 48 fingers of M2, 5 of M3, a 2 mA bleed) read NF
4.2 dB at 900 MHz and 4.8 dB at 400 MHz at tt, in a plain ngspice .noise run
with an ideal stand-in bias. M2 gave 54% of the output noise. gm3 was 11.6 mS
and gm2/gm3 was 4.8, so the signal current into z was small against the noise
of M2. The kit's flicker noise of the minimum-length devices is still large at
these frequencies: at 400 MHz it was 0.55 of the thermal noise power in M2, 1.2
in M3 and 0.9 in M4, which is why NF rises toward the low band edge.

Rf was raised to 300 ohm and gm2 and gm3 were raised with current (70 and 8
fingers), which gave 3.4 dB at 900 MHz and 3.9 dB at 400 MHz in the same run.
Channel lengths of 0.2 and 0.25 um for M1 and M2, and 0.25 to 0.3 um for M3 and
M4, were tried in the same bench and did not lower NF, because the extra gate
capacitance and the lower gm cost more than the flicker noise saved.

2 Bleed reference below ground
==============================

A single pfet_01v8 finger of w=5 l=1 needs a source-gate voltage of 1.77 V at
100 uA in the kit's models, whose pfet threshold is near 1 V. With its 0.2 V
degeneration, the vbb reference would sit below ground at 1.8 V. Both pfet
references (vbp and vbb) became two fingers of w=5 l=0.5, with 1 kohm of
degeneration for vbb, which puts vbb at 0.33 V at tt and 0.16 V at ss_cold.

3 Bleed not a copy of its reference
===================================

With an eight-finger l=1 vbb unit in hf_bias and a bleed built from 24 single
w=5 fingers in hf_cancel, the bleed carried 0.76 mA instead of 2.4 mA. I3 rose
to 6 mA, gm2/gm3 fell to 4.0 and z fell to 0.49 V at ss_hot (probe bench at
the four corners). The load Mp and the bleed now repeat their reference unit
exactly, 24 times, the bleed with its degeneration divided by 24, and the
bleed reads 2.35 mA at tt.

4 Start-up diode too weak when cold
===================================

A diode-connected start-up device from the pfet gate node to the nfet gate node
of the beta multiplier left the core near 1 nA 30 us after a 10 us ramp at ss,
1.62 V and -40 C, because the idle core holds its pfet gate only 0.8 V below
vdd. The start-up now senses the core current in a long diode and gates an
injector from it (doc/hf_bias.rst, section 2).

5 Mp's gate following y
=======================

Mp's gate-drain capacitance let vbp follow y by about 2% at 900 MHz, which
cut ``|vy/vx|`` from 4.61 at the operating point to 4.32 (budget bench, tt, first
cut). Mp's gate now has its own 20 kohm and 5 pF filter to vdd, and the gain
rose by 0.13 dB.

6 Noise figure at slow and hot
==============================

With 70 fingers of M2 and 8 of M3 and the real bias, the nf row read 4.34 dB
at ss_hot and 4.48 dB on its worst mismatch sample, 0.02 dB inside the limit
(`signoff run`, 10 samples a corner). gm2/gm3 was 4.2 at ss_hot against
1 + Rf/Rs = 7.7, so M1 was under-cancelled (9.7% of the output noise). More
fingers of M3 made it worse (10 fingers 4.54 dB, 12 fingers 4.74 dB), fewer
helped (6 fingers 4.23 dB) at the cost of headroom at z. 74 fingers of M2 and
7 of M3 read 4.17 dB at ss_hot with 0.37 V of M2 headroom, and 4.26 dB on the
worst mismatch sample.

7 Noise figure and gain at fast and hot
=======================================

The crossing runs (doc/crossings.rst) of the circuit of section 6 read NF
4.96 dB and gain 11.54 dB at ff, 1.62 V, 85 C with low resistors, and NF
4.59 dB at 1.98 V. There M1 runs 3.2 mA, and at 0.15 um its gds doubled to
2.8 mS, which held ``|vy/vx|`` to 3.4, while gds2 reached 9.8 mS against gm3 of
15.4 mS at z. M1 and M2 were lengthened to 0.18 um and widened by 20% (M1
132 um, M2 74 fingers of 6 um) to keep gm1 and the current density. In
``signoff sim ... --samples 0`` this read 4.39 dB and 15.8 dB at that
crossing, 4.23 dB at ss_hot and 3.55 dB at tt, and the whole sign-off run
gave 4.31 dB on the worst mismatch sample (ss_hot). The larger x capacitance
moved the worst S11 from -13.5 to -11.4 dB (ff_cold), and the supply power at
tt rose to 24.1 mW.

8 Noise figure at slow and hot with low resistors
=================================================

The crossing runs of the circuit of section 7 read NF 4.52 dB at ss, 1.62 V,
85 C with low resistors, where Rf falls to 252 ohm. Rf was raised from 300 to
360 ohm at tt (res_high_po l = 5.0 um), which lowers both Rs/Rf and the M2
term through a larger ``|vy/vx|``. In ``signoff sim ... --samples 0`` that
crossing then read 4.08 dB, ss_hot 4.01 dB and ff at 1.62 V and 85 C 3.93 dB.
The whole sign-off run gave 4.10 dB on the worst mismatch sample (ss_hot),
S11 no worse than -11.5 dB, and M1's share of the output noise rose to 11.5%
at ss_hot because gm2/gm3 now sits further below 1 + Rf/Rs.

9 Gate contacts at one end of each finger
=========================================

The first layout scripts of hf_match and hf_cancel placed M1, M2 and M3 as
multi-finger generator cells with topc and botc set, and printed two contacted
ends a finger. Below a gate length of 0.26 um the kit's generator ignores
those settings when nf is above 1 and contacts the fingers at alternate ends,
because two contact heads do not fit at its 0.48 um pitch. With one contacted
end a finger the drawn gate resistance of M2 is 9.3 ohm, and the NF with the
gate resistances came to 4.70 dB at ss_hot on the schematic (budget testbench,
nominal sample), over the 4.5 dB limit. M1, M2 and M3 now carry a poly strap
along each end of the strip with a contact on every open finger end, and M4
and XM12 are generated with the contact interleave turned off at a 0.54 um
pitch. The same run then read 4.24 dB.

10 Operating point lost in a long control line
==============================================

On the first extracted core the budget testbench stopped because op.raw was
never written. The write line listed every operating-point vector of some 250
extracted fingers, about 16,600 characters, and ngspice dropped the line
without a message. The testbench now writes the vectors 100 to a raw file and
merges them on reading.

11 Feedback resistor not found after extraction
===============================================

Extraction writes res_high_po as the kit's fixed-width cell
(sky130_fd_pr__res_high_po_5p73), which wraps the resistor in one more level,
so the budget testbench's reading of @r.xdut.xmatch.X63.rhead failed. Such a
cell is now read one level down.


12 Slow start-up after extraction
=================================

The first whole sign-off run on the four extracted blocks failed the function
row at ss_cold, with a tone gain of -34.9 dB, because the bias had not started
when the tone arrived 2.66 us into the run. A longer transient of the same
testbench showed the multiplier starting 3.4 us after the 1 us supply ramp,
against 1.65 us on the schematic. In both the injector XS3 delivered under
1 uA (1 to 2 mV across XRS). As vdd ramps, XS3's gate capacitance lifts sense
to about 0.6 V, where XS2 begins to conduct, which leaves XS3 about 1.0 V of
source-gate voltage, below its threshold at ss and -40 C. The core then starts
on leakage, more slowly with the capacitance of the drawn wiring. The startup
row did not show this, because it reads the bias 40 us after the ramp.

A 0.8 pF MIM capacitor (XCs) from sense to vss now holds sense low through the
ramp, so XS3 injects several microamperes until the core runs. With the
capacitor drawn, the same transient on the extracted netlists starts the core
0.96 us after the start of the ramp at ss_cold, with 13 mV across XRS, and the
tone testbench reads 16.43 dB there against 16.47 dB from the ac testbench.


13 Model operating point on a false root
========================================

The first model put its cubic on the whole gate-source voltage of M4. The
cubic, fitted with a negative coefficient, gives the DC equation at rfout two
more roots about 0.2 V either side of the operating point, and the transient's
initial solution settled on one of them (rfout at 0.614 V against 0.427 V),
after which the time step collapsed. Leaving the cubic out of the operating
point with analysis("static") held for ``op`` but not for the initial solution
of ``tran``. The cubic now acts on M4's signal alone, taken through a 16 MHz
high pass at an inner node, so it is zero at DC in every analysis.

14 Model intercept 5 dB under its fit
=====================================

The first complete model bench at tt fitted the transistors' compression by
magnitude and read the fitted intercept as -2.19 dBm, while the model's own
two-tone gave -7.42 dBm. Two faults added up. The two-tone ran 25 dB below
the fitted intercept, where the model's higher-order terms took 3.6 dB off the
result, since its own sweep gave -3.8 dBm at 40 to 50 dB below. The remaining
1.6 dB came from phase. The model's cubic at M4 sits about 35 degrees out of
phase with the output, so the magnitude of its fundamental moved less than its
third-order products did, and the trial cubic was scaled up to make the
magnitudes agree. The fit
is now a phasor fit of the complex fundamental (meas/rf.tcl), which keeps the
magnitude of a3/a1 whatever its phase, and the two-tone runs 35 dB below the
fitted intercept. The model then reads -2.43 dBm against -2.31 dBm fitted
(``signoff sim signoff/haulfront.toml model --corner tt``).

15 Trial cubic running the model away
=====================================

The cubic of the model is set by scaling a trial cubic, and a fixed trial of
-1 A/V^3 ran the model away when the output sink was starved (gm4 fell from
32 to 9 mS), because the trial's slope outgrew gm4 within the fitted levels.
The trial is now a tenth of gm4 at 0.1 V, and the datasheet sweep keeps 20 dB
below the fitted intercept, because near 15 dB the fitted cubic outgrows gm4.

16 S11 at ff_cold with a wide second common-source device
=========================================================

The first cut of the second common-source device from x was a pfet of 240 by
0.18 um, 48 fingers, driven through 5 pF. With the ESD pair at rfin it took
the worst NF at ss_hot from 4.01 to 3.50 dB on the schematic, but its gate
capacitance on x took S11 at ff_cold to -9.63 dB, 0.6 dB from the -9 dB limit
before any extraction. At 120 um (24 fingers) the same runs gave -10.25 dB at
ff_cold and 3.62 dB at ss_hot, and 180 um gave -9.92 and 3.55 dB, so 120 um
was kept. Rf of 325, 360 and 396 ohm (l of 4.5, 5.0 and 5.5 um) moved S11 at
ff_cold by less than 0.02 dB, because there it is set by the capacitance of x
at 1 GHz, and 396 ohm took 0.05 dB off NF at ss_hot against 360 ohm. All figures are from
plain ngspice runs of the schematic at the four corners.

17 Output level falling with the resistor corner
================================================

rfout sat at 0.31 V at ss_cold, 0.16 V above M5's VDSsat, because the level
resistor of the vb4 replica carried the constant-gm current, which falls as
the resistor rises. Scaling the resistor up to raise ss_cold took vb4 at
ss_hot to within 0.05 V of XM11's saturation, since the same product rises at
ss_hot. A diode-connected nfet_01v8 of 80 by 0.5 um held the level nearly
flat over the corners (0.65 to 0.70 V), but too high for vb4 at 1.62 V. The
low-threshold nfet_01v8_lvt of 80 by 1 um as the
diode puts the level at 0.55 to 0.60 V over the corners and crossings, with
M5 widened to lower its VDSsat and M4 widened to lower its VGS, so vb4 keeps
70 to 80 mV above XM11's saturation at ss. The figures are from plain ngspice
runs of the schematic.

18 Desense under a blocker after the re-centring
================================================

The first blocker testbench run on the re-centred schematic read a desense of
0.81 dB at tt, 1.52 dB at ss_hot and 1.14 dB at ss_cold (signoff sim, blocker,
schematic). Two stages compressed. At ss_hot z sits at 0.51 V, and its 0.42 V
of 1.7 GHz took M2 into triode while M3 cut off at the peaks of x, since M3
carries the signal current of M2 and of the second common-source device on
top of I3. At ss_cold the sink M5 carries only 1.7 mA, and the output follower
cut off while it slewed rfout at 1.7 GHz into 0.72 pF (M4's current fell to
0.05 mA in the same run).

Four changes together bring the worst case to 0.79 dB on the schematic. M3
is an nfet_01v8_lvt, which raises z by 0.08 V at ss_hot with its overdrive
unchanged. A 0.6 pF MIM capacitor at z takes part of the 1.7 GHz current and
lowers the Miller capacitance at x (S11 improved by 0.2 dB at ff_cold and 1.1 dB
at ss_hot). M2
has 64 fingers instead of 74, which pays for the sink's current at tt. M5 has
34 fingers of 0.25 um, 3.2 mA at tt and 2.1 mA at ss_cold, with half the drain
capacitance per unit of width. More fingers of M3 (9 and 11) raised z further
but took NF at ss_hot to 3.76 and 4.02 dB, and a capacitive divider at M4's
gate cut the output's swing but loaded z, and both were dropped.

19 Follower counted with the bleed
==================================

Once the bleed became a common-source device with its source on vdd, M3 and
the bleed both sat between vdd and z, and the lookup by nets put the bleed's
24 fingers into M3's class. The model then took gm3 as 30 mS, and its 900 MHz
gain read 1.95 dB under the transistors at tt. M3's class now names its body
(z, in its deep n-well) as well, which the bleed's body (vdd) does not match,
and the model reads 0.25 dB over the transistors at tt.

20 Kit warning taken for a failed run
=====================================

The kit's sky130_fd_pr__diode_pd2nw_05v5 card sets ikr = 0, so every run with
the ESD pair prints "IKR too small - model effect disabled", and the command
testbenches' log check, which fails on "too small" to catch a time step too
small, refused every run. The check now passes over that one warning, and a
tcltest keeps a time step too small failing.

21 Compression testbench stopped at rfin
========================================

With the ESD pair at rfin, ``make twotone``'s compression testbench stopped
at one level at ss_hot (-11 dBm) and at ff_cold (-10 dBm) on a time step too
small, which ngspice laid on node rfin. The testbench's gain at that level
could not be evaluated, and its post script refused the run, so P1dB is not
given at those corners. The same level run alone stopped in the same way with
Gear integration and with reltol 1e-4. The cause was not found, and the case
stands in signoff/pending. The two-tone runs of the same target, at lower
levels, were not affected.

22 One return for the whole amplifier in a package
==================================================

With 1 nH on rfin, vdd and one shared vss bond, K fell to 0.96 at 7.9 GHz at
tt (a schematic run of the package's circuit, with the bleed's rail filter as
an ideal 40 ohm and 100 pF before hf_rail was drawn). Giving the input stage
its own return (vss_in) with one bond put its gm into the bond's inductance
instead: NF at 900 MHz rose from 2.95 dB on the die alone to 3.72 dB at tt in
the same run, and to 4.0 dB at 1 GHz at ff_cold. vss_in therefore has two
pins, one on each side of rfin, each with its own bond, which gave 3.09 dB at
tt and K of 1.8. The decoupling returns on vss, because the same run with
its return on vss_in put supply ripple on the input's reference and read
+3.1 dB from the package's supply to rfout, against -12.6 dB.

23 Rail capacitor at 100 pF
===========================

The bleed's rail was first drawn with about 100 pF from vddb to vss_in. At
ff_cold R_rail is 34 ohm, and the attenuation from vdd to vddb at 0.4 GHz was
about -19.3 dB against the -20 dB of hf_rail's row. Ten rows of capacitor
(133 pF) give -21.4 dB there (signoff run of hf_rail's configuration).

24 Start-up after a short en pulse
==================================

Without a switch that clears the sense node, a 50 ns low pulse on en left
sense near 0.6 V at ss_cold, where the start-up injector gives almost nothing,
and the core took 9.7 us to restart instead of 0.07 us (schematic run of
hf_bias's testbench). XE6 now pulls sense to vss while en is low.

25 Decoupling damped for one corner
===================================

The first decoupling had 20 damping units, 6.5 ohm at tt, about 1.5 times
sqrt(2 nH / 100 pF). At ff_cold the resistor is 15% low, and the supply
impedance at the die rose to 5.88 ohm at 513 MHz over a plateau of 5.17 ohm,
a peak of 1.1 dB (signoff sim of the macro's configuration, supply bench,
extracted). With 17 units (7.6 ohm at tt) the highest rise over the plateau
is 0.42 dB, at ss_hot. The first row on this bench also held the magnitude of Z to at most
6 ohm, which sat below the damping resistance that sets the plateau, so no
damping could meet it. The row now holds the peak above the plateau, which is
what the damping is for.

26 Blocks that did not abut
===========================

The floorplan placed hf_cancel against hf_match and hf_outbuf against
hf_cancel. Drawn that way, x met y on metal2, vdd met z on metal4 and z met
g4 on metal3 at the shared edges, and rfout came 0.06 um under hf_bias's
capacitor plate. The macro leaves seams of 3, 6 and 2 um between the blocks,
which carry the wires that cross them.

27 Two grounds on one substrate
===============================

vss and vss_in both tap the p-substrate, and the macro's first extraction
merged them, so LVS reported the two pins shorted. The input side is marked
with the kit's substrate-isolation layer (GDS 81/53). With the marker over
M3's deep n-well too, z shorted to vss_in in the extraction, so the pocket is
left out of the marked region.

28 Off current from a trapezoidal transient
===========================================

The off testbench first took the supply current as the mean of the last 5 us
of a 20 us transient and read 0.32 uA at tt on the schematic, against 0.7 nA
at the operating point, because nodes held only by leakage were still
settling. Over 2 ms with trapezoidal integration the current rang by
+/-13 uA from step to step on the decoupling, and its mean read -0.035 uA at
ff_hot. With Gear integration the run is smooth and reads 0.011 uA at tt and
0.061 uA at ff_hot (signoff sim of the macro's configuration, off bench,
extracted).

29 Package bench out of memory
==============================

The first package bench held five copies of the extracted macro: one for
gain, S11 and NF, two driven copies for K, one for the package's supply and
the die alone. Each extracted copy takes about 0.95 GB of ngspice's memory
(one copy and an operating point, measured with GNU time), so a corner took
about 5 GB. In the whole run of ``.ci/run`` the four corners ran at once
beside the four corners of the blocker bench (three copies each), the
machine's 23 GB ran out, and the kernel killed ngspice at tt and ss_hot
(exit -9), so the package rows and die_supply gave no value. The bench now
holds two copies, the packaged macro and the die alone, and the .control
block changes the packaged copy's sources and its port-2 termination between
the band, noise, supply and the forward and reverse K runs. A corner takes
2.4 GB and 48 s at tt (signoff sim, package, extracted), with the figures of
the five copies: K 1.77, S11 -15.69 dB, gain 16.99 dB, NF 3.30 dB and die
supply rejection -27.33 dB. The turn-on bench likewise reads its settling from
the copy with the tone, up to the tone's start, instead of a third copy:
1.48 GB at tt and the same 0.96 us.
