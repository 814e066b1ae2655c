haulfront noise budget
######################

1 Design
========

haulfront cancels the noise of its matching device M1. M1's channel noise
current appears at x and at y with the same sign, while the signal appears
with opposite signs. Two common-source devices sense x. M2 is an nfet to vss,
and the bleed XMb is a pfet from vdd whose gate follows x through the 5 pF
capacitor XCcb and is biased from vbb through 20 kohm. The follower M3 senses
y. All three drive z, so M1's noise largely cancels at z and the signal adds.
Any other current into y (the load Mp and its gate line vbp) cancels the same
way. What remains is the feedback resistor Rf, M2, the bleed and M3 at z, the
output follower M4 with its sink M5 and the mixer load, the bias lines, and
the part of M1 that the operating point does not cancel.

The budget writes each of these as a term of the noise factor F at 900 MHz,
from operating-point values and a gamma for each device. The budget testbench
(command bench ``budget``) evaluates it at every run and sets it against
ngspice ``.noise`` of the same netlist. NF is referred to a 290 K source at
every corner, as in the noise testbench. The ESD pair at rfin has no term of
its own. Its loading of rfin is in the AC run of section 3.3, and its noise
is in ``.noise`` only.

2 Noise factor
==============

2.1 First-order form
--------------------

The first-order form, after Radio Frequency Circuit Design Oral Notes,
question 30, with the bleed, the output stage, the bias lines and the pole
loss added, is::

    F = 1 + Rs/Rf + L (gamma (gm2 + gm3) Rs / (gm3 Rf)^2
                       + gamma_b gmb Rs / (gm3 Rf)^2 + F_out + F_bias)

It assumes gm1 = 1/Rs and gmx/gm3 = 1 + Rf/Rs, where gmx is the
transconductance of both common-source devices from x (section 2.2), so that
the signal current into z is gm3 Rf/Rs and M1 cancels exactly. The drawn
circuit is away from that point. In the tt run of section 4 (extracted
blocks) gmx/gm3 is 5.5 against 1 + Rf/Rs = 8.7, and gm1 is 27.7 mS rather
than 1/Rs, with ro1 and rop holding vy/vx to -7.2. The signal current into z
per volt of source EMF is then 103 mS instead of the 129 mS of gm3 Rf/Rs, and
M1 is under-cancelled. On the first cut of the circuit (70 fingers of M2 and
8 of M3) the first-order form, with the same gammas and losses, read 1.3 dB
below ``.noise`` at typical and 1.8 dB below at slow hot. The budget
therefore uses the node equations at x and y.

2.2 Form used
-------------

With the source EMF as input and every noise current taken into z with z
held at AC ground, the noise factor is::

    F = 1 + F_Rf + F_M1 + L (F_M2 + F_M3 + F_b + F_out) + F_bias

Every term is a noise current at z over the source's own, 4 k T0 Rs K^2,
where T0 is 290 K and K is the signal current into z per volt of source EMF.
The bleed's gate follows x through XCcb, so its gm adds to M2's in the ratio
c = ``|v(gb)/v(x)|`` from the AC run at 900 MHz (0.945 in the tt run of
section 4). The node equations at x and y give, with Gs = 1/Rs, Gf = 1/Rf and
go = gds1 + gdsp (ro1 in parallel with rop)::

    gmx   = gm2 + c gmb
    D     = Gs Gf + (Gs + Gf) go + Gf gm1
    K     = Gs (gm3 (gm1 - Gf) + gmx (Gf + go)) / D
    Hy    = (gm3 (Gs + Gf) - gmx Gf) / D
    Hf    = (gm3 (Gs + gm1) + gmx go) / D
    vy/vx = (1 - gm1 Rf) / (1 + go Rf)

Hy is the current into z for a unit current into y (M1, Mp, vbp) and Hf the
same for a unit current through Rf. At the ideal point K = gm3 Rf/Rs, Hy = 0
and Hf = gm3 Rf, which gives the first-order form back. M3's gate follows y
through Cc3 with a gain of 0.999 at 900 MHz in the same tt run, so it is
taken as 1.

3 Terms
=======

3.1 Device gamma
----------------

Each device's drain noise is written S_i = 4 k T gamma gm at the corner
temperature T. gamma comes from a ``.noise`` run of one device alone, of the
same instance parameters, at its own terminal VGS, VDS and VBS from the
amplifier's operating point, with gate and drain held by ideal sources::

    gamma = S_id(900 MHz) / (4 k T gm)

This gamma holds the channel noise, the flicker noise at 900 MHz, which is
still a large share in these short devices, and the noise of the series and
body resistances. It is the figure at 900 MHz and not a thermal gamma. The
table below gives it, weighted by gm over each class, from the runs of
section 4 on the extracted blocks.

=========================  ========  ========  ========  ========
Device                     tt        ss_hot    ss_cold   ff_cold
=========================  ========  ========  ========  ========
M1 (l = 0.18)              1.97      2.10      1.90      1.87
Mp (pfet, l = 0.5)         1.02      1.06      1.00      0.99
M2 (l = 0.18)              1.97      2.10      1.90      1.89
M3 (lvt, l = 0.15)         1.37      1.45      1.36      1.44
bleed (pfet, l = 0.18)     1.04      1.09      1.01      0.98
M4 (l = 0.15)              1.70      1.81      1.76      1.80
M5 (l = 0.25)              2.07      2.14      1.98      2.00
=========================  ========  ========  ========  ========

3.2 Term equations
------------------

The terms are, with N = Rs K^2 and the ratio T/T0 applied to every device
and resistor::

    F_Rf   = (T/T0) Gf Hf^2 / N
    F_M1   = (T/T0) (gamma1 gm1 + gammap gmp) Hy^2 / N
    F_M2   = (T/T0) gamma2 gm2 / N
    F_M3   = (T/T0) gamma3 gm3 / N
    F_b    = (T/T0) gammab gmb / N
    F_out  = (T/T0) (gamma4 gm4 + gamma5 gm5 + 1/RL) (Gz/gm4)^2 / N
    F_bias = (S_vbp (gmp Hy)^2 + L (S_gb gmb^2 + S_g3 gm3^2 + S_g4 Gz^2
              + S_g5 (gm5 Gz/gm4)^2)) / (4 k T0 N)

where:

- the bleed's drain noise reaches z as M2's does, and the bleed has no
  degeneration, so F_b has the form of F_M2,
- Gz = gm3 + gds2 + gds3 + gds_b is the conductance at z, with gmbs3 added
  if M3's body is not at its source (it is at z in this circuit),
- RL is the 1 kohm of the mixer load, whose noise is part of F_out,
- S_vbp and S_g5 are the noise densities at the gates of Mp and M5, and S_gb,
  S_g3 and S_g4 those across XCcb, Cc3 and Cc4 (the bleed's gate against x,
  M3's gate against y, M4's gate against z), each from a ``.noise`` run of
  the amplifier with that node as output.

A current at y or through Rf sees the same x and y network as the signal, so
F_Rf and F_M1 carry no L. F_Rf reduces to (T/T0) Rs/Rf at the ideal point.

3.3 Signal loss
---------------

L is the loss of the signal current into z at 900 MHz against the
operating-point value K::

    K_900 = |gm3 v(g3) - gm2 v(x) - gmb v(gb)| / |vs|
    L     = (K / K_900)^2

with v(x), v(g3) and v(gb) from an AC run of the amplifier at 900 MHz. It
holds the poles at rfin, x and y, the reactance of Cin and the phase of the
bleed's gate against x. The noise at z and at the output is not cut by it.
In the tt run of section 4 ``|vy/vx|`` is 7.16 from the operating point and
6.42 in the AC run at 900 MHz. Mp's gate is held to vdd by its own RC filter,
because without it vbp followed y by about 2% through Mp's gate-drain
capacitance and ``|vy/vx|`` at 900 MHz fell to 4.32.

4 Figures
=========

The figures below come from the extracted blocks (capacitance only, with the
estimated wires between them), from ``signoff sim signoff/haulfront.toml
budget --corner CORNER --samples 0`` at each of the four corners, on the
circuit as committed with this document. Rf is drawn at 5.5 um (about
396 ohm), and the table gives the value that the kit's resistor reads at the
operating point. The operating point is given in the table below.

==============================  ==========  ==========  ==========  ==========
Quantity                        tt          ss_hot      ss_cold     ff_cold
==============================  ==========  ==========  ==========  ==========
Rf                              384.8 ohm   436.4 ohm   436.4 ohm   329.9 ohm
gm1                             27.7 mS     23.2 mS     23.3 mS     33.8 mS
gm2                             80.5 mS     64.0 mS     64.6 mS     103.1 mS
gmb                             13.1 mS     11.4 mS     11.2 mS     15.2 mS
c, ``|v(gb)/v(x)|``             0.945       0.953       0.953       0.936
gmx                             92.9 mS     74.9 mS     75.3 mS     117.4 mS
gm3                             16.8 mS     13.9 mS     16.2 mS     20.5 mS
gm4                             48.2 mS     40.8 mS     42.5 mS     69.3 mS
Gz                              20.9 mS     17.8 mS     19.9 mS     25.8 mS
vy/vx, operating point          -7.16       -6.45       -6.61       -7.41
vy/vx, AC at 900 MHz            -6.42       -5.82       -5.73       -6.64
K                               103.4 mS    88.9 mS     97.5 mS     118.4 mS
K_900                           91.2 mS     78.2 mS     83.6 mS     105.2 mS
L                               1.285       1.292       1.360       1.267
==============================  ==========  ==========  ==========  ==========

The terms at 900 MHz are given in the table below, from the same runs, with L
included in the terms that carry it.

==============================  ==========  ==========  ==========  ==========
Term                            tt          ss_hot      ss_cold     ff_cold
==============================  ==========  ==========  ==========  ==========
F_Rf                            0.189       0.225       0.162       0.149
F_M1 (M1, Mp)                   0.117       0.249       0.234       0.034
L F_M2                          0.395       0.542       0.281       0.282
L F_M3                          0.057       0.082       0.051       0.043
L F_b (bleed)                   0.034       0.050       0.026       0.022
L F_out (M4, M5, RL)            0.069       0.100       0.066       0.040
F_bias                          0.004       0.004       0.003       0.004
NF, budget                      2.70 dB     3.53 dB     2.61 dB     1.97 dB
NF, .noise                      2.95 dB     3.81 dB     2.84 dB     2.18 dB
Difference                      0.247 dB    0.279 dB    0.227 dB    0.215 dB
==============================  ==========  ==========  ==========  ==========

The specification's noise_budget row holds the difference to 0.5 dB at the
typical corner, where it reads 0.247 dB. The budget reads low at every
corner, by more than the 0.10 dB that the previous circuit gave at tt and
ss_hot on the schematic. The split of section 5 has not been run on this
circuit, so the share of the difference by device is not known.

5 Budget against .noise by device
=================================

The amplifier deck of the budget testbench was run once more with every
device's contribution printed, and each contribution was referred to the
source as onoise squared over the gain squared, over 4 k T0 Rs. This was done
on the first cut of the circuit (Rf of 300 ohm, 70 fingers of M2 and 8 of M3,
all 0.15 um long, a bleed of l = 1 and a provisional bias block of ideal
references), and
has not been repeated
on the circuit of section 4. Grouped as the terms, the split is given in the
table below.

==============================  ========  ========  ========  ========
Term                            tt        tt        ss_hot    ss_hot
                                budget    .noise    budget    .noise
==============================  ========  ========  ========  ========
F_Rf                            0.252     0.250     0.294     0.289
F_M1 (M1, Mp)                   0.114     0.128     0.225     0.252
L F_M2                          0.461     0.474     0.575     0.578
L F_M3                          0.106     0.109     0.123     0.124
L F_b (bleed, Rsb)              0.018     0.021     0.025     0.029
L F_out (M4, M5, RL)            0.166     0.201     0.169     0.205
F_bias (bias block, Rb3, Rb4)   0.011     0.011     0.016     0.016
==============================  ========  ========  ========  ========

The budget reads about 0.1 dB low at both corners. Most of it is F_out, which
is 0.035 low. At 900 MHz M4's gate is not an AC ground for noise at rfout,
because g4 returns to z through Cc4 and rises by about 6% of rfout through
M4's gate-source capacitance. The rest is the residue of M1, which the x and
y poles move away from its low-frequency value.

6 Testbench
===========

The budget testbench is a command bench. It starts in the project root, reads
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP, and writes its
decks, raw files and logs in SIGNOFF_DIR, with a .spiceinit that sets one
ngspice thread and the hsa compatibility mode. Each deck includes the header,
the netlist and ip/hf_lna.spice, with the noiseless 50 ohm source, the 0.5 pF
and 1 kohm load and the supply of the noise testbench. ngspice runs twice, one
process at a time:

1. The amplifier deck takes the operating point, an AC point at 900 MHz, the
   ``.noise`` of rfout over the band with every device's contribution
   (section 7), the ``.noise`` of rfout at 900 MHz for the simulated NF, and
   the ``.noise`` of each bias gate. The same deck holds the two resistors
   that read the gate poly at the corner (section 7). ngspice drops a control
   line of about 16,000 characters without a message, so the
   operating-point vectors are written 100 to a raw file.
2. The one-device deck holds one copy of each distinct device, at the
   terminal voltages of the first, and takes its drain noise at 900 MHz.

Every device is found by its nets in the netlist, because extraction renames
devices. M3 and the bleed both sit between vdd and z, so M3 is also found by
its body (z, in its own deep n-well), which the bleed's body (vdd) does not
match. The classes are listed in the table below.

========  ==========  ====================================
Class     Block       Nets
========  ==========  ====================================
M1        hf_match    drain y, gate x, source vss
Mp        hf_match    drain y, source vdd
M2        hf_cancel   drain z, gate x, source vss
M3        hf_cancel   drain vdd, source z, body z
bleed     hf_cancel   drain z, body vdd
M4        hf_outbuf   drain vdd, source rfout
M5        hf_outbuf   drain rfout, source vss
========  ==========  ====================================

Rf is every resistor between x and y in hf_match, taken in parallel. Its
value is read from the kit's head and body resistors at the operating point.
A class of several devices sums their gm, gds and current, and each device
keeps the gamma of its own parameters.

The testbench prints the figures below as ``name = value`` lines. error_db
(row noise_budget), m2_margin_v (m2_headroom), downswing_v (downswing) and
nf_gate_max_db (nf_gate, and the stretch row nf_margin) are held to limits.

================  ===========================================================
Figure            Meaning
================  ===========================================================
nf_budget_db      NF from the budget, dB
nf_sim_db         NF from ``.noise`` at 900 MHz, dB
error_db          Absolute difference of the two, dB
f_rf ... f_bias   Terms of section 4, L included where it applies
loss              L
signal_ms         K, mS
signal_ac_ms      K_900, mS
gain_xy           vy/vx from the operating point
gain_xy_ac        vy/vx from the AC run at 900 MHz
rf_ohm            Rf at the operating point, ohm
coupling_b        c, ``|v(gb)/v(x)|`` of the bleed from the AC run at 900 MHz
gm1_ms ... gz_ms  gm1, gm2, gm3, gm4 and Gz, mS
bleed_ms          gmb, mS
gmx_ms            gmx = gm2 + c gmb, mS
gamma_m1 ...      gamma of each class, gm-weighted
m2_margin_v       Least VDS - VDSsat over the M2 fingers, V
downswing_v       Least VDS - VDSsat over the M5 fingers, V
poly_sheet_ohm    Gate poly sheet resistance at the corner, ohm a square
poly_contact_ohm  Poly contact resistance at the corner, ohm a contact
nf_band_max_db    Worst NF from ``.noise`` over 0.4 to 1.0 GHz, dB
nf_gate_max_db    The same with the drawn gate resistances added, dB
rg_m1_ohm ...     Gate resistance of each class as drawn, ohm (section 7)
================  ===========================================================

The testbench exits non-zero with a message, and prints no figure, when a
device class or Rf is not found by its nets, when the devices found do not add
up to the schematic's width of their class within 1%, when a layout log or its
gate line is missing, when ngspice exits non-zero or writes an error line,
when a raw file is missing or garbled, or when any value is not a finite
number or a gm, current or resistance is not positive. The kit's pd2nw diode
card of the ESD pair sets ikr = 0, so ngspice prints "IKR too small - model
effect disabled" on every run. That line is the card's and is passed over,
while any other line with "too small" still fails the run. A run of
``signoff sim signoff/haulfront.toml budget --corner tt --samples 0`` takes
about 14 s with the netlists configured.

7 Gate resistance
=================

The extraction is capacitance only, and the kit's cards carry no gate
resistance, so no simulation sees the gate poly. The budget testbench adds it
as its own term and keeps it out of error_db. A voltage 4 k T Rg in series with
a device's gate gives a drain noise current of gm^2 times that, which is
gm Rg / gamma times the device's own channel noise. The testbench therefore
scales each class's contribution to ``.noise`` at every frequency of the band
by gm Rg / gamma, with gm and gamma of the class as in section 3, adds it to the
output noise, and takes the worst NF over 0.4 to 1.0 GHz (nf_gate_max_db).

Rg of a class comes from the finger count, finger width and length, and the
number of contacted ends that its layout script prints (build/layout/BLOCK.log,
lines ``gate NAME fingers N width_um W length_um L ends E``). One finger
contacted at both ends gives Rsh W / (12 L) of distributed poly and half of one
poly contact, and the fingers are in parallel::

    Rg = (Rsh W / (12 L) + Rc / 2) / N        both ends
    Rg = (Rsh W / (3 L) + Rc) / N             one end

Rsh is the kit's gate poly sheet resistance (sw_rp1, with tc1rsgpu and
tc2rsgpu) and Rc its poly contact resistance (sw_rcp1, with tc1rcgp and
tc2rcgp referred to 30 C, as in the kit's own contact model). Both are read at
the run's corner and temperature by two resistors across 1 V in the amplifier
deck, so the ss corners take the kit's high resistor parameters and ff_cold
its low ones. The values of the runs of section 4 are given in the table
below.

==========  ===============  ===============
Corner      Rsh, ohm/sq      Rc, ohm
==========  ===============  ===============
tt          48.20            144.4
ss_hot      58.63            240.1
ss_cold     52.49            201.5
ff_cold     39.74            53.7
==========  ===============  ===============

The testbench checks N W against the width of the class in the netlist within
1%. Every wide device is contacted at both ends of every finger. Below a gate
length of 0.26 um the kit's generator contacts each finger at one end only, so
the scripts of hf_match and hf_cancel add a poly strap with its own contact on
every open end, and the script of hf_outbuf sets the generator to contact both
ends at a wider pitch. The classes read as in the table below, from the same
runs on the extracted blocks.

=======  =======  =====  =====  =======  =======  =======  =======
Class    Fingers  W, um  L, um  Rg, ohm  Rg, ohm  Rg, ohm  Rg, ohm
                                tt       ss_hot   ss_cold  ff_cold
=======  =======  =====  =====  =======  =======  =======  =======
M1       22       6      0.18   9.4      12.9     11.2     6.2
Mp       48       5      0.5    2.3      3.5      3.0      1.2
M2       64       6      0.18   3.2      4.4      3.9      2.1
M3       7        5      0.15   29.4     40.4     35.2     19.6
bleed    24       5      0.18   7.7      10.7     9.3      5.0
M4       48       5      0.15   4.3      5.9      5.1      2.9
M5       34       5      0.25   4.5      6.4      5.5      2.7
=======  =======  =====  =====  =======  =======  =======  =======

The gate resistances add 0.17 to 0.29 dB to the worst NF of the nominal
sample, as given in the table below for the same runs.

==========  ==================  ==================  ==========
Corner      nf_band_max_db      nf_gate_max_db      Added, dB
==========  ==================  ==================  ==========
tt          3.00                3.22                0.22
ss_hot      3.88                4.17                0.29
ss_cold     2.89                3.11                0.23
ff_cold     2.41                2.58                0.17
==========  ==================  ==================  ==========

Over 10 mismatch samples at ss_hot (``signoff sim signoff/haulfront.toml
budget --corner ss_hot --samples 10``, extracted blocks) the worst
nf_gate_max_db is 4.35 dB (sample 1, 4.06 dB without the gate resistances).
The nf_gate row (4.5 dB) is met there. The stretch row nf_margin (4.2 dB) is
missed, with 3 of the 10 samples above 4.2 dB, and stands in signoff/pending.

M2's gate resistance is not cancelled and costs about Rg2/Rs of noise factor
at the input, so the architecture aims it near 2 ohm. As drawn it is 3.2 ohm
at tt and 4.4 ohm at ss_hot. M2's fingers are 6 um wide because they are unit
fingers of M1, at its length and current density. At that width the poly of
each finger contacted at both ends is about 134 ohm at tt, against 72 ohm of
its two contacts, and the 64 fingers (74 on the previous circuit, 2.8 ohm at
tt) give 3.2 ohm. At ss_hot the high resistor corner and 85 C raise the poly
part to 163 ohm and the contacts to 120 ohm a finger, which gives 4.4 ohm. By
the same equation 2 ohm would take about 103 fingers of 6 um at tt and 141 at
ss_hot. Scaling only M2's contribution in the band noise of the same ss_hot
run (a calculation on its raw file, outside the testbench), its 4.4 ohm adds
0.11 dB to the nominal sample (3.88 to 3.99 dB), where 2 ohm would add
0.05 dB. The shortfall against the aim therefore costs about 0.06 dB at
ss_hot, of the 0.29 dB that all the gate resistances add there. M1 (12.9 ohm)
adds 0.09 dB alone and M3 (40.4 ohm) 0.05 dB in the same way. Sample 1 less
0.06 dB would still read above the 4.2 dB of nf_margin.

With one contacted end a finger, as the generator alone draws these devices,
M2 read 9.3 ohm on an earlier drawing and NF at ss_hot 4.70 dB on the
schematic (haulfront design failures, section 9).

8 Mismatch at slow and hot
==========================

The nf row takes 10 mismatch samples a corner. The noise testbench was run
once more at ss_hot with 30 samples, outside CI, on the extracted blocks, with
``signoff sim signoff/haulfront.toml noise --corner ss_hot --samples 30``. The
worst NF over 0.4 to 1.0 GHz of the 30 samples is summarised in the table
below. The gate resistances of section 7 are not in these figures.

==========================  ==========
Statistic                   NF, dB
==========================  ==========
Nominal sample              3.877
Mean of 30 samples          3.883
Standard deviation          0.056
Worst sample (1)            4.061
Best sample (22)            3.800
==========================  ==========

The worst sample lies 3.2 standard deviations above the mean and 0.44 dB
inside the limit. The next worst is 3.986 dB (sample 24). Samples 1 to 10
take the same seeds as the 10 samples of the budget testbench and read the
same NF, so the worst sample is the one that section 7 gives at 4.35 dB with
the gate resistances. The gate resistances were not added to samples 11 to
30, because the budget testbench was run with 10 samples.
