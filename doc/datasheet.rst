haulfront datasheet
###################

1 Description
=============

haulfront is a wideband noise-cancelling low-noise amplifier on SKY130 for the
receive path of a sub-GHz transceiver. It presents a 50 ohm port from 0.4 to
1.0 GHz without inductors and drives a quadrature passive mixer pair with a
single-ended voltage. It runs from one supply of 1.62 to 1.98 V, from -40 to
85 C, and has no trim. An enable pin turns it off. It is delivered as one
drawn macro, hf_lna, with its GDS and LEF built from the layout scripts.

A shunt-feedback stage (M1 with Rf, loaded by Mp) sets the input match. The
channel noise of M1 appears with the same sign at the input node x and the
feedback node y, while the signal appears with opposite signs. Two
common-source devices sense x, M2 to vss and a pfet from vdd (the bleed)
whose gate follows x through its own 5 pF coupling capacitor, and a source
follower M3 senses y through Cc3. All three drive node z, so the noise of M1
and Mp cancels at z while the signal paths add. The output follower M4, with
its sink M5, buffers z into the mixer load. A constant-gm beta multiplier
biases every stage through its own RC-filtered line, and its resistor is the
same res_high_po as Rf, so the gain holds over process and temperature. A
low-threshold diode in the bias block sets rfout's DC level, and the kit's
ESD diode pair at rfin clamps the port to the rails (section 5).

The bleed's source sits on its own rail, vddb, fed from vdd through 40 ohm
and held by about 135 pF of MOS capacitance (hf_rail), so supply ripple in
the band does not reach z through the bleed. The input stage returns on its
own pins, vss_in, bonded apart from vss, and the macro carries 103 pF of
decoupling behind 7.6 ohm of damping (hf_decap, section 6).

::

                 +------------------------ hf_bias <-- en ------------------+
                 |  vbp                 vbb                 vb4, vbn        |
                 +---+-------------------+----------------------+-----------+
                     |                   |                      |
  rfin --Cin-- x --> hf_match --y------> hf_cancel --z--------> hf_outbuf --> rfout
    |            |                       ^   ^ vddb                          |
  ESD pair       +---------- x ----------+   |                     0.5 pF || 1 kohm
                                         hf_rail <-- vdd
  vdd --- hf_decap --- vss          (vss_in: hf_match, hf_cancel, hf_rail)

2 Ports
=======

The macro, hf_lna (ip/hf_lna.spice, drawn by layout/hf_lna.tcl), has the
ports below. rfin sits on the left edge between the two vss_in pins, and the
other pins on the right edge.

=======  =========  ==================================================
Port     Direction  Description
=======  =========  ==================================================
rfin     input      50 ohm antenna port, DC-blocked on chip by Cin,
                    with an ESD diode to vdd and one to vss_in
rfout    output     single-ended voltage to the mixer switches,
                    DC coupled, 0.57 V at tt
en       input      enable, 1.8 V CMOS, high for on
vdd      supply     1.62 to 1.98 V
vss      ground     return of the output stage, the bias and the
                    decoupling
vss_in   ground     return of the input stage, two pins, each to be
                    bonded on its own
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

The table below gives every row of the specification and every own row with
its limit and its worst figure over the four corners, from the run of
``.ci/run`` (``signoff run signoff/haulfront.toml``) in a fresh clone of
revision 5ca1903, whose circuit, model and testbenches are those of this
datasheet. Transistor figures come from the extracted layout of all four
blocks (capacitance only) with the estimated wires between them, the ESD pair
included. NF and NF with gate resistance take 10 mismatch seeds a corner. The
IIP3 rows are two-tone transients on the Verilog-A model, fitted at the same
corner (section 9).

===================================  ================  =========  =============  =================
Row                                  Limit             Worst      Where          Source
===================================  ================  =========  =============  =================
Tone gain after start-up, tt         at least 11 dB    17.41 dB   tt             extracted
Tone gain after start-up             at least 11 dB    16.36 dB   ss_cold        extracted
Voltage gain at 900 MHz              at least 11 dB    16.38 dB   ss_cold        extracted
Gain at 900 MHz, tt target, stretch  at least 13 dB    17.43 dB   tt             extracted
S11, 0.4 to 1.0 GHz                  at most -9 dB     -10.49 dB  ff_cold        extracted
Rollett K, 10 MHz to 10 GHz          at least 1        20.75      ff_cold        extracted
Output with no input, p-p            at most 5 mV      0.32 mV    ss_hot         extracted
NF, 0.4 to 1.0 GHz, 10 seeds         at most 4.5 dB    4.06 dB    ss_hot seed 1  extracted
M1 share of output noise             at most 25 %      14.2 %     ss_hot         extracted
NF at 900 MHz, tt, stretch           at most 3.0 dB    2.95 dB    tt             extracted
Noise budget against .noise          at most 0.5 dB    0.25 dB    tt             extracted
Bias start-up, 10 us and 1 ms        0.95 to 1.05      0.999996   ss_cold 1 ms   extracted
Supply power, tt                     at most 25 mW     24.41 mW   tt             extracted
Model gain against transistors       at most 1 dB      0.31 dB    ff_cold        model, extracted
Two-tone IIP3                        at least -10 dBm  -2.08 dBm  ss_cold        model
Two-tone IIP3, stretch               at least -5 dBm   -2.08 dBm  ss_cold        model
M2 headroom (own row)                at least 0.2 V    0.49 V     ss_hot         extracted
NF with gate resistance (own row)    at most 4.5 dB    4.35 dB    ss_hot seed 1  extracted
Down-swing (own row)                 at least 0.3 V    0.37 V     ss_hot         extracted
Blocker desense (own row)            at most 1 dB      0.93 dB    ss_cold        extracted
S11 margin, stretch (own row)        at most -10 dB    -10.49 dB  ff_cold        extracted
NF margin, stretch (own row)         at most 4.2 dB    4.35 dB    ss_hot seed 1  extracted, missed
===================================  ================  =========  =============  =================

One stretch row is missed and gates nothing. NF with the drawn gate
resistances reads 4.35 dB at ss_hot against the 4.2 dB margin target, and is
met at the other corners. It stands in signoff/pending. The blocker row
applies a -60 dBm tone at 900 MHz and a -15 dBm continuous-wave blocker at
1.7 GHz, both from the 50 ohm source, and gives the drop of the wanted tone
at rfout. The down-swing is rfout less M5's VDSsat at the operating point
(budget testbench).

The figures below are taken at each corner from the same run. Gain and S11
come from the ac testbench, NF from the noise testbench (nominal, and the
worst of 10 seeds), NF with gate resistance from the budget testbench, supply
power and rfout from the model testbench's operating point, and IIP3 from the
model. The transistors' two-tone and input compression point come from
``make twotone`` on the same extracted netlists, outside CI
(doc/linearity.rst).

==============================  ==========  ==========  ==========  ==========
Figure                          tt          ss_hot      ss_cold     ff_cold
==============================  ==========  ==========  ==========  ==========
Gain at 900 MHz, dB             17.43       16.50       16.38       17.81
Worst S11, dB                   -11.61      -11.47      -11.63      -10.49
Worst NF, nominal, dB           3.00        3.88        2.89        2.41
Worst NF, 10 seeds, dB          3.14        4.06        3.09        2.48
NF with gate res., 10 seeds     3.36        4.35        3.31        2.64
NF at 900 MHz, dB               2.95        3.81        2.84        2.18
Supply power, mW                24.41       19.40       13.95       29.34
rfout, V                        0.571       0.546       0.589       0.604
Down-swing, V                   0.420       0.369       0.485       0.487
Blocker desense, dB             0.49        0.69        0.93        0.35
IIP3, model, dBm                0.30        -1.44       -2.08       1.85
IIP3, transistors, dBm          0.73        -1.46       -1.44       2.65
Input P1dB, dBm                 -10.91      not given   -11.70      not given
==============================  ==========  ==========  ==========  ==========

The transistors' IIP3 is the two-tone at -36 dBm a tone. At -42 dBm a tone
it reads 0.3 to 2.0 dB higher, and the slope of the products between the two
levels was not isolated (doc/linearity.rst). The compression testbench gave
no P1dB at ss_hot and ff_cold, where one level stopped on a time step too
small at rfin, and both stand in signoff/pending. Every input power is the
available power of the 50 ohm source.

5 Antenna port
==============

rfin carries the kit's ESD diode pair ahead of Cin, drawn in hf_match with
their own guard rings, as given below. Both diodes are in every row of this
datasheet, on the extracted layout.

=========================================  ==========  ==========  =============
Diode                                      From        To          Size
=========================================  ==========  ==========  =============
sky130_fd_pr__diode_pw2nd_05v5 (XD1)       vss         rfin        20 x 2 um,
                                                                   40 um2, 44 um
sky130_fd_pr__diode_pd2nw_05v5 (XD2)       rfin        vdd         20 x 2 um,
                                                                   40 um2, 44 um
=========================================  ==========  ==========  =============

No ESD test was run on the drawn port, and no protection class is claimed.
The pad and its bond are the chip's. The pair's junction capacitance at
rfin's own 0 V, from an AC run at 900 MHz of the extracted diodes alone
(model testbench, esd_load_ff), and rfin's capacitance to vss in the model
(cr, the diodes with rfin's extracted wiring) are given below.

==============================  ==========  ==========  ==========  ==========
Figure                          tt          ss_hot      ss_cold     ff_cold
==============================  ==========  ==========  ==========  ==========
Diode pair, AC run, fF          77.4        90.8        83.4        63.3
rfin to vss in the model, fF    115.5       129.0       121.6       101.4
==============================  ==========  ==========  ==========  ==========

The loading budget of the pair is 150 fF at 0 V, met at every corner.

A pad adds its own capacitance at rfin. ``make padsweep`` (scripts/padsweep.sh,
outside CI) runs the pad testbench with an added shunt capacitance at rfin on
the extracted blocks, nominal, at tt and ss_hot. Its figures are given below.

==========  ==================  ==================  ==================
Corner      Pad, fF             Worst S11, dB       Worst NF, dB
==========  ==================  ==================  ==================
tt          0                   -11.61              3.00
tt          150                 -10.95              3.07
tt          300                 -10.34              3.16
ss_hot      0                   -11.47              3.88
ss_hot      150                 -10.80              3.97
ss_hot      300                 -10.17              4.07
==========  ==================  ==================  ==================

Each 150 fF costs 0.07 to 0.10 dB of NF and 0.6 to 0.7 dB of S11 at both
corners. Adding the nominal run's increase at ss_hot to the worst seed of the
sign-off run, an estimate and not a run, gives nf about 4.25 dB and nf_gate
about 4.54 dB with 300 fF, over the 4.5 dB of the latter, so the chip's pad
and its wiring should stay under about 200 fF.

6 Supply power
==============

Supply power follows the constant-gm currents, which follow the bias resistor
as about 1/R squared, and the specification bounds it at tt only. The table
below gives it from the startup testbench at the four sign-off corners
(``.ci/run``) and at three crossings (``make crossings``), all on the
extracted blocks.

==========================================  ==========
Condition                                   Power, mW
==========================================  ==========
tt, 1.8 V, 27 C                             24.41
tt, high resistors                          20.42
tt, low resistors                           30.73
ss_hot                                      19.40
ss_cold                                     13.95
ff_cold, 1.98 V                             29.34
ff, 1.98 V, 85 C, low resistors             40.27
==========================================  ==========

The power aimed at for tt was 22.5 mW, and it is not met. The output sink
carries 3.2 mA at tt, because it must carry 2.1 mA at ss_cold to follow a
1.7 GHz blocker into the mixer load (doc/failures.rst, section 18).

7 Typical curves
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

The crossing of the lines (0.51 dBm, ``make datasheet``) sits 0.2 dB above
the model's IIP3 row figure (0.30 dBm), which is the worse side of one
two-tone 35 dB under the fitted intercept.

8 Layout
========

Each block is drawn in Magic from the kit's device generators and passes DRC
(KLayout and Magic), LVS (netgen) and its own row alone (doc/layout.rst), and
every supply path meets the kit's average current limits at the highest
current of the corners and crossings (``make density``, worst ratio 0.80).
The top level is not drawn, and the blocks are placed on paper as in the
layout document. The sizes are given below.

==========  ===============  ===========================================
Block       Width x height   Contents
            um
==========  ===============  ===========================================
hf_match    190.9 x 135.9    ESD pair, Cin in its tap ring, M1 with its
                             dummies, Rf, Mp
hf_cancel   96.0 x 75.9      M2 fingers around M3 in its deep n-well,
                             Cc3, the bleed under its coupling capacitor,
                             the capacitor at z
hf_outbuf   104.0 x 54.0     M4 in its deep n-well, M5, gate filters
hf_bias     189.1 x 54.9     beta multiplier, start-up, four references,
                             level diode
==========  ===============  ===========================================

.. figure:: figures/hf_match_layout.png

   Figure 4. hf_match.

.. figure:: figures/hf_cancel_layout.png

   Figure 5. hf_cancel.

.. figure:: figures/hf_outbuf_layout.png

   Figure 6. hf_outbuf.

.. figure:: figures/hf_bias_layout.png

   Figure 7. hf_bias.

9 Model
=======

model/hf_lna.va is the amplifier's small-signal node equations at x, y, z and
rfout with one cubic, compiled by OpenVAF (``make model`` writes
build/hf_lna.osdi). It has the ports of hf_lna. In ngspice it is loaded with
``pre_osdi build/hf_lna.osdi`` and placed as ``N1 rfin rfout vdd vss hfmodel``
with ``.model hfmodel hf_lna`` and the parameters of the corner. Its elements
are:

- Cin from rfin to x, Rf from x to y, and the capacitance of each node and
  between nodes, from the devices' operating point, the ESD pair's junctions
  and the extracted wires,
- M1 (gm1 from x into y) with the output conductance of M1 and Mp at y,
- M2 (gm2 from x into z), the bleed (gmb from x into z, its gate through
  XCcb, by the ratio agb), the follower M3 from y into z (its gate through
  Cc3, by the ratio ag3), and the bleed's output conductance at z,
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
rf        ohm     384.8       436.4       436.4       329.9       feedback resistor, x to y
gm1       mS      27.74       23.16       23.31       33.83       M1 transconductance
gds1      mS      0.7320      0.7515      0.7533      0.9480      M1 output conductance
gdsp      mS      0.1820      0.1945      0.1361      0.1766      Mp output conductance
gm2       mS      80.54       64.03       64.56       103.1       M2 transconductance
gds2      mS      2.135       2.310       2.178       2.670       M2 output conductance
gmb       mS      13.11       11.36       11.23       15.24       bleed transconductance, from x
agb               0.9624      0.9666      0.9662      0.9574      coupling of x to the gate of the bleed
gbz       mS      0.7592      0.6304      0.5535      0.8965      bleed output conductance at z
gm3       mS      16.78       13.94       16.23       20.51       M3 transconductance
gs3       mS      1.256       0.8954      0.9241      1.761       M3 output and body conductance at z
ag3               0.9928      0.9936      0.9936      0.9919      coupling of y to the gate of M3
gm4       mS      48.16       40.79       42.47       69.34       M4 transconductance
ag4               0.9577      0.9629      0.9628      0.9516      coupling of z to the gate of M4
gds4      mS      1.898       1.242       1.396       2.623       M4 output conductance
gds5      mS      0.8537      0.7735      0.5935      0.9376      M5 output conductance
k3        A/V3    -5.785      -5.427      -7.577      -14.66      cubic on the signal of M4
cr        fF      115.5       129.0       121.6       101.4       rfin to vss, the ESD pair and wiring
cx        fF      1203.4      1192.5      1205.3      1215.7      x to vss
cxy       fF      39.18       37.30       37.28       40.86       x to y
cxz       fF      119.7       114.5       114.3       124.5       x to z
cy        fF      252.0       267.7       262.2       235.7       y to vss
cyz       fF      40.47       39.65       39.68       41.34       y to z
cz        fF      1082.7      1192.2      1182.1      977.2       z to vss
czo       fF      253.9       253.9       259.0       248.8       z to rfout
co        fF      335.8       363.9       356.1       306.7       rfout to vss, without the load
n1        mS      54.60       48.55       44.38       63.23       M1 noise, gamma gm
np        mS      12.09       10.71       10.41       13.76       Mp noise, gamma gm
n2        mS      158.5       134.3       122.5       194.4       M2 noise, gamma gm
nb        mS      13.65       12.39       11.36       14.93       bleed noise, gamma gm
n3        mS      22.96       20.21       22.10       29.55       M3 noise, gamma gm
n4        mS      82.09       73.88       74.82       124.7       M4 noise, gamma gm
n5        mS      63.29       55.36       54.51       74.31       M5 noise, gamma gm
vx0       V       0.8289      0.8190      0.8340      0.8303      x and y at the operating point
vz0       V       0.8196      0.6315      0.6959      1.022       z at the operating point
vo0       V       0.5709      0.5456      0.5895      0.6036      rfout at the operating point
id1       mA      2.370       2.150       1.502       2.505       M1 and Mp current
id2       mA      6.875       5.840       4.071       7.797       M2 current, M3 and bleed together
id4       mA      3.760       3.477       2.678       3.932       M4 current
id5       mA      3.189       2.932       2.088       3.329       M5 current
idd       mA      13.56       11.98       8.612       14.82       supply current
========  ======  ==========  ==========  ==========  ==========  ========================================

The high pass that feeds the cubic (tw, 10 ns) is left at its default. k3
comes out negative, a compressive cubic, at every corner.

The model testbench checks the model against the transistors at each corner
of that run as below. Gain is taken from the port to rfout at 900 MHz, NF at
900 MHz with the noiseless source referred to 290 K.

=========================  ==========  ==========  ==========  ==========
Check                      tt          ss_hot      ss_cold     ff_cold
=========================  ==========  ==========  ==========  ==========
Gain, model, dB            17.62       16.55       16.60       18.13
Gain, transistors, dB      17.43       16.50       16.38       17.81
NF, model, dB              2.86        3.73        2.78        2.07
NF, transistors, dB        2.95        3.81        2.84        2.18
IIP3 of the fit, dBm       0.46        -1.32       -1.95       2.11
IIP3, model two-tone, dBm  0.30        -1.44       -2.08       1.85
Fit levels kept            5 of 5      5 of 5      5 of 5      5 of 5
Fit top level, dBm         -20.5       -20.5       -20.5       -20.5
Fit residual, dB           0.0003      0.0009      0.0006      0.0005
=========================  ==========  ==========  ==========  ==========

The model's NF is 0.06 to 0.11 dB under the transistors'. It leaves out the
noise of the bias lines and of the gate return resistors, and takes the gates
of M3, M4 and the bleed as fixed fractions of y, z and x. The model's
two-tone follows the closed form of its fit within 0.26 dB. Every level of
the fit now stays inside the output's swing, because rfout sits 0.37 to
0.49 V above M5's VDSsat. Against the transistors' two-tone at -36 dBm a tone the model is
0.02 dB over to 0.80 dB under at the four corners (doc/linearity.rst).
