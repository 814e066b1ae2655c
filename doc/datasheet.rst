haulfront datasheet
###################

1 Description
=============

haulfront is a wideband noise-cancelling low-noise amplifier on SKY130 for the
receive path of a sub-GHz transceiver. It presents a 50 ohm port from 0.4 to
1.0 GHz without inductors and drives a quadrature passive mixer pair with a
single-ended voltage. It runs from one supply of 1.62 to 1.98 V, from -40 to
85 C, and has no trim and no logic.

A shunt-feedback stage (M1 with Rf, loaded by Mp) sets the input match. The
channel noise of M1 appears with the same sign at the input node x and the
feedback node y, while the signal appears with opposite signs. A
common-source device M2 senses x and a source follower M3 senses y through
Cc3, and both drive node z, so the noise of M1 and Mp cancels at z while the
two signal paths add. A bleed from vdd into z sets M3's share of M2's current.
The output follower M4, with its sink M5, buffers z into the mixer load. A
constant-gm beta multiplier biases every stage through its own RC-filtered
line, and its resistor is the same res_high_po as Rf, so the gain holds over
process and temperature.

::

                 +------------------------ hf_bias ------------------------+
                 |  vbp                 vbb                 vb4, vbn        |
                 +---+-------------------+----------------------+-----------+
                     |                   |                      |
  rfin --Cin-- x --> hf_match --y------> hf_cancel --z--------> hf_outbuf --> rfout
                 |                       ^                                   |
                 +---------- x ----------+                         0.5 pF || 1 kohm

2 Ports
=======

The top level, hf_lna (ip/hf_lna.spice), has the ports below.

=======  =========  ==================================================
Port     Direction  Description
=======  =========  ==================================================
rfin     input      50 ohm antenna port, DC-blocked on chip by Cin
rfout    output     single-ended voltage to the mixer switches,
                    DC coupled, 0.43 V at tt
vdd      supply     1.62 to 1.98 V
vss      ground     substrate and return
=======  =========  ==================================================

3 Operating conditions
======================

Every figure of this datasheet is taken with the source, load and corners
below.

=====================  ==================================================
Condition              Value
=====================  ==================================================
Source                 50 ohm, noiseless for NF, referred to 290 K
Load                   0.5 pF in parallel with 1 kohm to vss (the mixer
                       switches)
Supply                 1.62 to 1.98 V
Temperature            -40 to 85 C
tt                     typical devices and passives, 1.8 V, 27 C
ss_hot                 slow devices, high resistors and capacitors,
                       1.62 V, 85 C
ss_cold                slow devices, high resistors and capacitors,
                       1.62 V, -40 C
ff_cold                fast devices, low resistors and capacitors,
                       1.98 V, -40 C
Mismatch               10 fixed seeds a corner for NF
=====================  ==================================================

4 Electrical characteristics
============================

The table below gives every row of the specification with its limit and its
worst figure over the four corners, from the run of ``.ci/run`` (``signoff run signoff/haulfront.toml``) in a fresh clone of revision c354705, whose circuit, model and testbenches are those of this
datasheet. Transistor figures come from
the extracted layout of all four blocks (capacitance only) with the estimated
wires between them. NF and NF with gate resistance take 10 mismatch seeds a
corner. The IIP3 rows are two-tone transients on the Verilog-A model, fitted
at the same corner (section 7).

===================================  ================  =========  =============  =================
Row                                  Limit             Worst      Where          Source
===================================  ================  =========  =============  =================
Tone gain after start-up, tt         at least 11 dB    17.42 dB   tt             extracted
Tone gain after start-up             at least 11 dB    16.43 dB   ss_cold        extracted
Voltage gain at 900 MHz              at least 11 dB    16.47 dB   ss_cold        extracted
Gain at 900 MHz, tt target, stretch  at least 13 dB    17.44 dB   tt             extracted
S11, 0.4 to 1.0 GHz                  at most -9 dB     -11.26 dB  ff_cold        extracted
Rollett K, 10 MHz to 10 GHz          at least 1        20.95      ff_cold        extracted
Output with no input, p-p            at most 5 mV      0.29 mV    ss_hot         extracted
NF, 0.4 to 1.0 GHz, 10 seeds         at most 4.5 dB    4.11 dB    ss_hot seed 6  extracted
M1 share of output noise             at most 25 %      12.3 %     ss_hot         extracted
NF at 900 MHz, tt, stretch           at most 3.0 dB    3.11 dB    tt             extracted, missed
Noise budget against .noise          at most 0.5 dB    0.12 dB    tt             extracted
Bias start-up, 10 us and 1 ms        0.95 to 1.05      0.999999   ff_cold 1 ms   extracted
Supply power, tt                     at most 25 mW     24.09 mW   tt             extracted
Model gain against transistors       at most 1 dB      0.25 dB    ff_cold        model, extracted
Two-tone IIP3                        at least -10 dBm  -5.16 dBm  ss_cold        model
Two-tone IIP3, stretch               at least -5 dBm   -5.16 dBm  ss_cold        model, missed
M2 headroom (own row)                at least 0.2 V    0.35 V     ss_hot         extracted
NF with gate resistance (own row)    at most 4.5 dB    4.34 dB    ss_hot seed 6  extracted
===================================  ================  =========  =============  =================

Two stretch rows are missed and gate nothing. NF at 900 MHz at tt reads
3.11 dB on the extracted layout against 3.00 dB on the schematic. The model's
IIP3 at ss_cold reads 0.16 dB under -5 dBm, and the transistors' two-tone
reads -4.74 dBm there (doc/linearity.rst). Both stand in signoff/pending.

The figures below are taken at each corner from the same run. Gain and S11
come from the ac testbench, NF from the noise testbench (nominal, without
mismatch), supply power and rfout from the model testbench's operating point,
and IIP3 from the model. The transistors' two-tone and input
compression point come from ``make twotone`` (doc/linearity.rst).

=========================  ==========  ==========  ==========  ==========
Figure                     tt          ss_hot      ss_cold     ff_cold
=========================  ==========  ==========  ==========  ==========
Gain at 900 MHz, dB        17.44       16.51       16.47       17.43
Worst S11, dB              -12.20      -12.04      -12.23      -11.26
Worst NF, nominal, dB      3.30        4.06        3.12        2.82
Worst NF, 10 seeds, dB     3.35        4.11        3.19        2.85
NF at 900 MHz, dB          3.11        4.01        2.98        2.39
Supply power, mW           24.09       19.00       13.22       29.17
rfout, V                   0.427       0.435       0.306       0.399
Down-swing, V              0.206       0.177       0.159       0.227
IIP3, model, dBm           -2.43       -4.76       -5.16       -0.29
IIP3, transistors, dBm     -1.83       -4.25       -4.63       0.64
Input P1dB, dBm            -13.45      -15.15      -15.83      -12.27
=========================  ==========  ==========  ==========  ==========

The down-swing is rfout less M5's VDSsat at the operating point (budget
testbench). The transistors' IIP3 and P1dB come from ``make twotone`` on the
same extracted netlists (two-tone at -42 dBm a tone), outside CI. P1dB is set
by the output's down-swing, with M5 leaving saturation, and sits 11 to 12 dB
under IIP3. Every input power is the available power of the 50 ohm source.

5 Typical curves
================

Figure 1 gives the voltage gain from the port to rfout and S11 over the band
at every corner, and figure 2 the noise figure, both from the extracted layout
in the same run.

.. figure:: figures/gain_s11.png

   Figure 1. Gain and S11 against frequency.

.. figure:: figures/nf.png

   Figure 2. Noise figure against frequency, nominal at each corner.

Figure 3 gives the model's two-tone output at tt, each tone's fundamental and
the worse third-order product into the 1 kohm load, against the available
power of each tone. The lines of slope 1 and 3 through the lowest points cross
at the intercept.

.. figure:: figures/two_tone.png

   Figure 3. Two-tone output of the model at tt, 900 and 910 MHz.

The crossing of the lines (-2.2 dBm) sits 0.2 dB above the model's IIP3 row
figure (-2.43 dBm), which is the worse side of one two-tone 35 dB under the
fitted intercept.

6 Layout
========

Each block is drawn in Magic from the kit's device generators and passes DRC
(KLayout and Magic), LVS (netgen) and its own row alone (doc/layout.rst). The
top level is not drawn, and the blocks are placed on paper as in the layout
document. The sizes are given below.

==========  ===============  ===========================================
Block       Width x height   Contents
            um
==========  ===============  ===========================================
hf_match    190.0 x 130.2    Cin, M1 with its dummies, Rf, Mp
hf_cancel   96.0 x 72.6      M2 fingers around M3 in its deep n-well,
                             Cc3, bleed
hf_outbuf   91.9 x 54.0      M4 in its deep n-well, M5, gate filters
hf_bias     189.5 x 55.9     beta multiplier, start-up, four references
==========  ===============  ===========================================

.. figure:: figures/hf_match_layout.png

   Figure 4. hf_match.

.. figure:: figures/hf_cancel_layout.png

   Figure 5. hf_cancel.

.. figure:: figures/hf_outbuf_layout.png

   Figure 6. hf_outbuf.

.. figure:: figures/hf_bias_layout.png

   Figure 7. hf_bias.

7 Model
=======

model/hf_lna.va is the amplifier's small-signal node equations at x, y, z and
rfout with one cubic, compiled by OpenVAF (``make model`` writes
build/hf_lna.osdi). It has the ports of hf_lna. In ngspice it is loaded with
``pre_osdi build/hf_lna.osdi`` and placed as ``N1 rfin rfout vdd vss hfmodel``
with ``.model hfmodel hf_lna`` and the parameters of the corner. Its elements
are:

- Cin from rfin to x, Rf from x to y, and the capacitance of each node and
  between nodes, from the devices' operating point and the extracted wires,
- M1 (gm1 from x into y) with the output conductance of M1 and Mp at y,
- M2 (gm2 from x into z), the follower M3 from y into z (its gate through
  Cc3, by the ratio ag3), the bleed's output conductance at z,
- the follower M4 from z into rfout (its gate through Cc4, by ag4) with the
  output conductances of M4 and M5,
- a white noise current for each device, 4 k T n with n = gamma gm from the
  one-device runs of the noise budget, and 4 k T / Rf,
- the cubic k3 on M4's signal, fitted as in doc/linearity.rst,
- the DC currents of the operating point, so that rfout sits at its bias and
  vdd draws the amplifier's supply current.

The model holds for small signals about the corner's operating point. It has
no supply or temperature dependence of its own, leaves out the gate
resistance and the bias lines' noise, and is not to be run with tones above
20 dB under its intercept, where the cubic outgrows gm4. The table below gives
the parameters at each corner from the same run (model_card.txt of each
model testbench run).

========  ======  ==========  ==========  ==========  ==========  ========================================
Name      Unit    tt          ss_hot      ss_cold     ff_cold     Element
========  ======  ==========  ==========  ==========  ==========  ========================================
cin       pF      30.38       33.93       33.93       27.02       input coupling, rfin to x
rf        ohm     356.4       404.2       404.2       305.7       feedback resistor, x to y
gm1       mS      27.74       23.16       23.31       33.83       M1 transconductance
gds1      mS      0.7320      0.7515      0.7533      0.9480      M1 output conductance
gdsp      mS      0.1820      0.1945      0.1361      0.1766      Mp output conductance
gm2       mS      89.93       70.71       71.26       116.4       M2 transconductance
gds2      mS      2.606       2.910       2.533       3.135       M2 output conductance
gm3       mS      16.94       14.32       15.87       20.80       M3 transconductance
gs3       mS      1.332       0.7658      0.7455      3.406       M3 output and body conductance at z
ag3               0.9924      0.9933      0.9933      0.9912      coupling of y to the gate of M3
gbz       mS      0.1054      0.0926      0.0712      0.1226      bleed output conductance at z
gm4       mS      32.08       27.36       26.90       47.19       M4 transconductance
ag4               0.9737      0.9768      0.9768      0.9700      coupling of z to the gate of M4
gds4      mS      1.253       0.8109      0.8198      1.696       M4 output conductance
gds5      mS      0.5318      0.5130      0.4689      0.5734      M5 output conductance
k3        A/V3    -3.889      -4.065      -4.177      -11.08      cubic on the signal of M4
cr        fF      19.14       19.14       19.14       19.14       rfin to vss
cx        fF      986.9       977.4       989.1       997.6       x to vss
cxy       fF      38.45       36.57       36.55       40.13       x to y
cxz       fF      125.1       119.3       118.8       130.6       x to z
cy        fF      252.7       268.1       262.6       236.6       y to vss
cyz       fF      41.94       41.44       41.70       42.34       y to z
cz        fF      497.6       537.9       525.7       456.5       z to vss
czo       fF      129.1       129.1       130.7       126.2       z to rfout
co        fF      221.3       238.4       237.5       204.0       rfout to vss, without the load
n1        mS      54.60       48.55       44.38       63.23       M1 noise, gamma gm
np        mS      12.09       10.71       10.41       13.76       Mp noise, gamma gm
n2        mS      177.2       148.2       134.7       218.4       M2 noise, gamma gm
n3        mS      31.04       25.41       30.55       49.20       M3 noise, gamma gm
nb        mS      7.997       7.043       7.056       9.170       bleed noise at z
n4        mS      59.59       51.68       50.15       103.8       M4 noise, gamma gm
n5        mS      31.93       27.52       28.88       38.63       M5 noise, gamma gm
vx0       V       0.8289      0.8190      0.8340      0.8303      x and y at the operating point
vz0       V       0.6715      0.4935      0.5774      0.9210      z at the operating point
vo0       V       0.4274      0.4352      0.3065      0.3992      rfout at the operating point
id1       mA      2.370       2.150       1.502       2.505       M1 and Mp current
id2       mA      7.581       6.374       4.413       8.708       M2 current, M3 and bleed together
id4       mA      2.880       2.695       1.886       2.940       M4 current
id5       mA      2.452       2.259       1.579       2.541       M5 current
idd       mA      13.38       11.73       8.161       14.73       supply current
========  ======  ==========  ==========  ==========  ==========  ========================================

The high pass that feeds the cubic (tw, 10 ns) is left at its default. k3
comes out negative, a compressive cubic, at every corner.

The model testbench checks the model against the transistors at each corner
of that run as below. Gain is taken from the port to rfout at 900 MHz, NF at
900 MHz with the noiseless source referred to 290 K.

=========================  ==========  ==========  ==========  ==========
Check                      tt          ss_hot      ss_cold     ff_cold
=========================  ==========  ==========  ==========  ==========
Gain, model, dB            17.61       16.58       16.70       17.68
Gain, transistors, dB      17.44       16.51       16.47       17.43
NF, model, dB              3.02        3.95        2.92        2.25
NF, transistors, dB        3.11        4.01        2.98        2.39
IIP3 of the fit, dBm       -2.31       -4.68       -5.03       -0.06
IIP3, model two-tone, dBm  -2.43       -4.76       -5.16       -0.29
Fit levels kept            4 of 5      4 of 5      3 of 5      5 of 5
Fit top level, dBm         -22.4       -22.4       -24.9       -20.5
Fit residual, dB           0.0014      0.0020      0.0012      0.0019
=========================  ==========  ==========  ==========  ==========

The model's NF is 0.06 to 0.14 dB under the transistors'. It leaves out the
noise of the bias lines and of the gate return resistors, and takes the gates
of M3 and M4 as fixed fractions of y and z. The model's two-tone follows the
closed form of its fit within 0.25 dB. The fit from single-tone compression
reads 0.4 to 0.7 dB under the transistors' two-tone, so the model is
pessimistic by 0.5 to 0.9 dB at every corner, and no corner differs by more
than 1 dB. The cause of the gap was not isolated. The compression at the
fit's top levels (up to -20.5 dBm) can hold fifth-order terms that the cubic
takes in.
