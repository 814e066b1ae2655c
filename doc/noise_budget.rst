haulfront noise budget
######################

1 Design
========

haulfront cancels the noise of its matching device M1. M1's channel noise
current appears at x and at y with the same sign, while the signal appears
with opposite signs. M2 senses x and the follower M3 senses y, and both drive
z, so M1's noise largely cancels at z and the signal adds. Any other current
into y (the load Mp and its gate line vbp) cancels the same way. What remains
is the feedback resistor Rf, M2, M3 and the bleed at z, the output follower
M4 with its sink M5 and the mixer load, the bias lines, and the part of M1
that the operating point does not cancel.

The budget writes each of these as a term of the noise factor F at 900 MHz,
from operating-point values and a gamma for each device. The budget testbench
(command bench ``budget``) evaluates it at every run and sets it against
ngspice ``.noise`` of the same netlist. NF is referred to a 290 K source at
every corner, as in the noise testbench.

2 Noise factor
==============

2.1 First-order form
--------------------

The first-order form, after Radio Frequency Circuit Design Oral Notes,
question 30, with the bleed, the output stage, the bias lines and the pole
loss added, is::

    F = 1 + Rs/Rf + L (gamma (gm2 + gm3) Rs / (gm3 Rf)^2
                       + gamma gm_b Rs / (gm3 Rf)^2 + F_out + F_bias)

It assumes gm1 = 1/Rs and gm2/gm3 = 1 + Rf/Rs, so that the signal current
into z is gm3 Rf/Rs and M1 cancels exactly. The drawn circuit is away from
that point. At typical gm2/gm3 is 5.3 against 1 + Rf/Rs = 8.1, and gm1 is
28 mS rather than 1/Rs, with ro1 and rop holding vy/vx to -6.7. The signal
current into z per volt of source EMF is then 98 mS instead of the 121 mS of
gm3 Rf/Rs, and M1 is under-cancelled. On the first cut of the circuit (70
fingers of M2 and 8 of M3) the first-order form, with the same gammas and
losses, read 1.3 dB below ``.noise`` at typical and 1.8 dB below at slow hot.
The budget therefore uses the node equations at x and y.

2.2 Form used
-------------

With the source EMF as input and every noise current taken into z with z
held at AC ground, the noise factor is::

    F = 1 + F_Rf + F_M1 + L (F_M2 + F_M3 + F_b + F_out) + F_bias

Every term is a noise current at z over the source's own, 4 k T0 Rs K^2,
where T0 is 290 K and K is the signal current into z per volt of source EMF.
The node equations at x and y give, with Gs = 1/Rs, Gf = 1/Rf and
go = gds1 + gdsp (ro1 in parallel with rop)::

    D     = Gs Gf + (Gs + Gf) go + Gf gm1
    K     = Gs (gm3 (gm1 - Gf) + gm2 (Gf + go)) / D
    Hy    = (gm3 (Gs + Gf) - gm2 Gf) / D
    Hf    = (gm3 (Gs + gm1) + gm2 go) / D
    vy/vx = (1 - gm1 Rf) / (1 + go Rf)

Hy is the current into z for a unit current into y (M1, Mp, vbp) and Hf the
same for a unit current through Rf. At the ideal point K = gm3 Rf/Rs, Hy = 0
and Hf = gm3 Rf, which gives the first-order form back. M3's gate follows y
through Cc3 with a gain of 1.005 at 900 MHz, so it is taken as 1.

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
still a large share in these minimum-length devices, and the noise of the
series and body resistances. It is the figure at 900 MHz and not a thermal
gamma. The table below gives it at both corners run.

=========================  ========  ========
Device                     tt        ss_hot
=========================  ========  ========
M1 (l = 0.18)              2.00      2.12
Mp (pfet, l = 0.5)         1.04      1.07
M2 unit finger (l = 0.18)  1.97      2.10
M3 unit finger (l = 0.15)  1.83      1.78
bleed (pfet, l = 0.5)      1.03      1.06
M4 (l = 0.15)              1.87      1.91
M5 (l = 0.5)               2.00      2.06
=========================  ========  ========

3.2 Term equations
------------------

The terms are, with N = Rs K^2 and the ratio T/T0 applied to every device
and resistor::

    F_Rf   = (T/T0) Gf Hf^2 / N
    F_M1   = (T/T0) (gamma1 gm1 + gammap gmp) Hy^2 / N
    F_M2   = (T/T0) gamma2 gm2 / N
    F_M3   = (T/T0) gamma3 gm3 / N
    F_b    = (T/T0) (gammab gmb + Gb^2 Rsb) / ((1 + Gb Rsb)^2 N)
    F_out  = (T/T0) (gamma4 gm4 + gamma5 gm5 + 1/RL) (Gz/gm4)^2 / N
    F_bias = (S_vbp (gmp Hy)^2 + L (S_gb (gmb / (1 + Gb Rsb))^2
              + S_g3 gm3^2 + S_g4 Gz^2 + S_g5 (gm5 Gz/gm4)^2)) / (4 k T0 N)

where:

- Gb = gmb + gmbs_b + gds_b is the bleed's source conductance, and Rsb its
  degeneration, taken as the drop from vdd to the bleed's source over its
  current,
- Gz = gm3 + gds2 + gds3 + gds_b / (1 + Gb Rsb) is the conductance at z,
  with gmbs3 added if M3's body is not at its source,
- RL is the 1 kohm of the mixer load, whose noise is part of F_out,
- S_vbp, S_gb and S_g5 are the noise densities at the gates of Mp, the bleed
  and M5, and S_g3 and S_g4 those across Cc3 and Cc4 (M3's gate against y,
  M4's gate against z), each from a ``.noise`` run of the amplifier with that
  node as output.

A current at y or through Rf sees the same x and y network as the signal, so
F_Rf and F_M1 carry no L. F_Rf reduces to (T/T0) Rs/Rf at the ideal point.

3.3 Signal loss
---------------

L is the loss of the signal current into z at 900 MHz against the
operating-point value K::

    K_900 = |gm3 v(g3) - gm2 v(x)| / |vs|
    L     = (K / K_900)^2

with v(x) and v(g3) from an AC run of the amplifier at 900 MHz. It holds the
x and y poles and the reactance of Cin. The noise at z and at the output is
not cut by it. At typical ``|vy/vx|`` is 6.71 from the operating point and
6.28 in the AC run at 900 MHz. Mp's gate is held to vdd by its own RC filter,
because without it vbp followed y by about 2% through Mp's gate-drain
capacitance and ``|vy/vx|`` at 900 MHz fell to 4.32.

4 Figures
=========

The figures below come from the schematic, from
``signoff sim signoff/haulfront.toml budget --corner tt`` and
``--corner ss_hot`` on the circuit as committed with this document. The
operating point is given in the table below.

==============================  ==========  ==========
Quantity                        tt          ss_hot
==============================  ==========  ==========
Rf                              356.4 ohm   404.2 ohm
gm1                             27.8 mS     23.3 mS
gm2                             90.0 mS     70.3 mS
gm3                             16.9 mS     14.3 mS
gm4                             32.1 mS     27.6 mS
Gz                              21.0 mS     18.0 mS
gmb / (1 + Gb Rsb)              7.26 mS     6.26 mS
Rsb                             42.4 ohm    49.0 ohm
vy/vx, operating point          -6.71       -6.07
vy/vx, AC at 900 MHz            -6.28       -5.77
K                               97.8 mS     83.8 mS
K_900                           91.3 mS     78.7 mS
L                               1.149       1.134
==============================  ==========  ==========

The terms at 900 MHz are given in the table below, with L included in the
terms that carry it.

==============================  ==========  ==========
Term                            tt          ss_hot
==============================  ==========  ==========
F_Rf                            0.201       0.248
F_M1 (M1, Mp)                   0.109       0.278
L F_M2                          0.441       0.588
L F_M3                          0.077       0.101
L F_b (bleed, Rsb)              0.020       0.028
L F_out (M4, M5, RL)            0.099       0.139
F_bias                          0.002       0.002
NF, budget                      2.90 dB     3.77 dB
NF, .noise                      3.00 dB     3.87 dB
Difference                      0.10 dB     0.10 dB
==============================  ==========  ==========

The specification's noise_budget row holds the difference to 0.5 dB at the
typical corner. The other two corners were run once for this document and
gave differences of 0.06 dB (ss_cold) and 0.13 dB (ff_cold).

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
   the ``.noise`` of each bias gate. ngspice drops a control line of about
   16,000 characters without a message, so the operating-point vectors are
   written 100 to a raw file.
2. The one-device deck holds one copy of each distinct device, at the
   terminal voltages of the first, and takes its drain noise at 900 MHz.

Every device is found by its nets in the netlist, because extraction renames
devices. The classes are listed in the table below.

========  ==========  ==========================
Class     Block       Nets
========  ==========  ==========================
M1        hf_match    drain y, gate x, source vss
Mp        hf_match    drain y, source vdd
M2        hf_cancel   drain z, gate x, source vss
M3        hf_cancel   drain vdd, source z
bleed     hf_cancel   drain z, body vdd
M4        hf_outbuf   drain vdd, source rfout
M5        hf_outbuf   drain rfout, source vss
========  ==========  ==========================

Rf is every resistor between x and y in hf_match, taken in parallel. Its
value is read from the kit's head and body resistors at the operating point.
A class of several devices sums their gm, gds and current, and each device
keeps the gamma of its own parameters.

The testbench prints the figures below as ``name = value`` lines. error_db,
m2_margin_v and nf_gate_max_db are held to limits.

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
gamma_m1 ...      gamma of each class, gm-weighted
rf_ohm ...        Operating-point values of section 4 (``rf_ohm``, ``gm1_ms`` and so on)
m2_margin_v       Least VDS - VDSsat over the M2 fingers, V (own row m2_headroom)
nf_band_max_db    Worst NF from ``.noise`` over 0.4 to 1.0 GHz, dB
nf_gate_max_db    The same with the drawn gate resistances added, dB (own row nf_gate)
rg_m1_ohm ...     Gate resistance of each class as drawn, ohm (section 7)
================  ===========================================================

The testbench exits non-zero with a message, and prints no figure, when a
device class or Rf is not found by its nets, when the devices found do not add
up to the schematic's width of their class within 1%, when a layout log or its
gate line is missing, when ngspice exits non-zero or
writes an error line, when a raw file is missing or garbled, or when any
value is not a finite number or a gm, current or resistance is not positive.
A run takes about 2 s at each corner.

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

Rsh is 48.2 ohm per square and Rc 152 ohm a contact, the values of the kit's
Magic extraction rules. The testbench checks N W against the width of the class
in the netlist within 1%. Every wide device is contacted at both ends of every
finger. Below a gate length of 0.26 um the kit's generator contacts each finger
at one end only, so the scripts of hf_match and hf_cancel add a poly strap with
its own contact on every open end, and the script of hf_outbuf sets the
generator to contact both ends at a wider pitch. The classes read as in the
table below.

=======  =========  =======  =======  ===========
Class    Fingers    W, um    L, um    Rg, ohm
=======  =========  =======  =======  ===========
M1       22         6        0.18     9.5
Mp       48         5        0.5      2.4
M2       74         6        0.18     2.8
M3       7          5        0.15     30.0
bleed    48         5        0.5      2.4
M4       24         5        0.15     8.7
M5       26         5        0.5      4.5
=======  =========  =======  =======  ===========

M2's gate resistance is not cancelled and costs about Rg2/Rs of noise factor
at the input, so it is held near 3 ohm. With one contacted end a finger, as the
generator alone draws these devices, M2 would read 9.3 ohm and NF at ss_hot
4.70 dB on the schematic. On the extracted netlist at the nominal sample the
gate resistances add 0.25 dB at tt (3.30 to 3.55 dB) and 0.23 dB at ss_hot
(4.06 to 4.29 dB), from ``signoff sim signoff/haulfront.toml budget --corner
CORNER``. Over 10 mismatch samples at ss_hot the worst nf_gate_max_db was
4.39 dB.


8 Mismatch at slow and hot
==========================

The nf row takes 10 mismatch samples a corner. The noise testbench was run
once more at ss_hot with 30 samples, outside CI, on the extracted netlists of
all four blocks, with ``signoff sim signoff/haulfront.toml noise --corner
ss_hot --samples 30``. The worst NF over 0.4 to 1.0 GHz of the 30 samples is
summarised in the table below. The gate resistances of section 7 are not in
these figures.

==========================  ==========
Statistic                   NF, dB
==========================  ==========
Nominal sample              4.057
Mean of 30 samples          4.057
Standard deviation          0.042
Worst sample                4.127
Best sample                 3.969
==========================  ==========

The worst sample lies 1.7 standard deviations above the mean and 0.37 dB
inside the limit. With the 0.23 dB that the gate resistances add at ss_hot, the
same worst sample would read about 4.36 dB.
