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
ff_hot                 fast devices, low resistors and capacitors,
                       1.98 V, 85 C, for the off current alone
Mismatch               10 fixed seeds a corner for NF
en                     1.8 V through 1 kohm, edges of 1 ns
Supply, die            ideal vdd, vss and vss_in pins (every section but
                       section 6)
Package                1 nH bond and 0.05 ohm on rfin with a 150 fF pad,
                       1 nH and 0.05 ohm on vdd, on vss and on each of the
                       two vss_in pins, to ideal supplies and the board's
                       ground (section 6)
=====================  ==================================================

4 Electrical characteristics
============================

The table below gives every row of the specification and every own row with
its limit and its worst figure over the four corners, from the run of
``.ci/run`` (``signoff run signoff/haulfront.toml``) in a fresh clone of
revision e18366d, whose circuit, model and testbenches are those of this
datasheet. Transistor figures come from the macro hf_lna extracted whole from
its GDS (capacitance only), with the ESD pair, the rail, the decoupling and
the enable switches, and with no estimated wire. NF and NF with gate
resistance take 10 mismatch seeds a corner. The IIP3 rows are two-tone
transients on the Verilog-A model, fitted at the same corner (section 11).
The package rows are taken on the package bench (section 6), the rest with
ideal supplies at the macro's pins.

===================================  ================  =========  =============  =================
Row                                  Limit             Worst      Where          Source
===================================  ================  =========  =============  =================
Tone gain after start-up, tt         at least 11 dB    17.37 dB   tt             extracted
Tone gain after start-up             at least 11 dB    16.34 dB   ss_cold        extracted
Voltage gain at 900 MHz              at least 11 dB    16.36 dB   ss_cold        extracted
Gain at 900 MHz, tt target, stretch  at least 13 dB    17.39 dB   tt             extracted
S11, 0.4 to 1.0 GHz                  at most -9 dB     -10.47 dB  ff_cold        extracted
Rollett K, 10 MHz to 10 GHz          at least 1        20.87      ff_cold        extracted
Output with no input, p-p            at most 5 mV      0.31 mV    ss_hot         extracted
NF, 0.4 to 1.0 GHz, 10 seeds         at most 4.5 dB    3.97 dB    ss_hot seed 5  extracted
M1 share of output noise             at most 25 %      14.3 %     ss_hot         extracted
NF at 900 MHz, tt, stretch           at most 3.0 dB    2.96 dB    tt             extracted
Noise budget against .noise          at most 0.5 dB    0.25 dB    tt             extracted
Bias start-up, 10 us and 1 ms        0.95 to 1.05      1.000      every corner   extracted
Supply power, tt                     at most 25 mW     24.40 mW   tt             extracted
Model gain against transistors       at most 1 dB      0.32 dB    ff_cold        model, extracted
Two-tone IIP3                        at least -10 dBm  -2.14 dBm  ss_cold        model
Two-tone IIP3, stretch               at least -5 dBm   -2.14 dBm  ss_cold        model
M2 headroom (own row)                at least 0.2 V    0.49 V     ss_hot         extracted
NF with gate resistance (own row)    at most 4.5 dB    4.26 dB    ss_hot seed 5  extracted
Down-swing (own row)                 at least 0.3 V    0.37 V     ss_hot         extracted
Blocker desense (own row)            at most 1 dB      0.94 dB    ss_cold        extracted
S11 margin, stretch (own row)        at most -10 dB    -10.47 dB  ff_cold        extracted
NF margin, stretch (own row)         at most 4.2 dB    4.26 dB    ss_hot seed 5  extracted, missed
Package K, 10 MHz to 10 GHz (own)    at least 1        1.36       ff_cold        extracted
Package S11 (own row)                at most -9 dB     -14.07 dB  ff_cold        extracted
Package gain (own row)               at least 11 dB    16.06 dB   ss_cold        extracted
Package NF (own row)                 at most 4.5 dB    4.08 dB    ss_hot         extracted
Package supply to rfout, stretch     at most -20 dB    -11.88 dB  tt             extracted, missed
Die supply to rfout (own row)        at most -20 dB    -21.98 dB  ss_hot         extracted
Gain with en low (own row)           at most -20 dB    -35.83 dB  ff_cold        extracted
Turn-on from en (own row)            at most 3 us      1.23 us    ss_cold        extracted
Tone gain 3 us after en (own row)    at most 1 dB      8e-7 dB    ss_hot         extracted
Start-up with en after supply (own)  0.95 to 1.05      1.000      every corner   extracted
===================================  ================  =========  =============  =================

Two stretch rows are missed and gate nothing, and both stand in
signoff/pending. NF with the drawn gate resistances reads 4.26 dB at ss_hot
on the worst seed against the 4.2 dB margin target, and is met at the other
corners. The gain from the package's supply to rfout reads -11.9 to -12.1 dB
at the four corners against -20 dB (section 6). The blocker row applies a
-60 dBm tone at 900 MHz and a -15 dBm continuous-wave blocker at 1.7 GHz,
both from the 50 ohm source, and gives the drop of the wanted tone at rfout.
The down-swing is rfout less M5's VDSsat at the operating point (budget
testbench). The macro's own configuration adds the supply impedance's peak
and the off current (sections 6 and 7).

The figures below are taken at each corner from the same run. Gain and S11
come from the ac testbench, NF from the noise testbench (nominal, and the
worst of 10 seeds), NF with gate resistance from the budget testbench, supply
power and rfout from the model testbench's operating point, and IIP3 from the
model.

==============================  ==========  ==========  ==========  ==========
Figure                          tt          ss_hot      ss_cold     ff_cold
==============================  ==========  ==========  ==========  ==========
Gain at 900 MHz, dB             17.39       16.46       16.36       17.78
Worst S11, dB                   -11.58      -11.43      -11.58      -10.47
Worst NF, nominal, dB           3.00        3.89        2.89        2.41
Worst NF, 10 seeds, dB          3.07        3.97        2.98        2.44
NF with gate res., nominal      3.23        4.18        3.12        2.58
NF with gate res., 10 seeds     3.29        4.26        3.21        2.61
NF at 900 MHz, dB               2.96        3.82        2.84        2.19
Supply power, mW                24.40       19.39       13.95       29.33
rfout, V                        0.571       0.546       0.589       0.604
Down-swing, V                   0.420       0.369       0.485       0.487
Blocker desense, dB             0.50        0.69        0.94        0.36
IIP3, model, dBm                0.21        -1.53       -2.14       1.78
==============================  ==========  ==========  ==========  ==========

The transistors' two-tone and input compression point were taken by
``make twotone`` (doc/linearity.rst) on the four blocks with estimated wires
of revision 5ca1903, not on the macro, and are not repeated here: IIP3 from
0.73 dBm at tt to -1.46 dBm at ss_hot at -36 dBm a tone, and P1dB -10.91 dBm
at tt and -11.70 dBm at ss_cold, with none at ss_hot and ff_cold, where one
level of the compression testbench stopped on a time step too small at rfin.
Both stand in signoff/pending. Every input power is the available power of
the 50 ohm source.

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
rfin to vss in the model, fF    119.2       132.7       125.3       105.1
==============================  ==========  ==========  ==========  ==========

The loading budget of the pair is 150 fF at 0 V, met at every corner.

A pad adds its own capacitance at rfin. ``make padsweep`` (scripts/padsweep.sh,
outside CI) runs the pad testbench with an added shunt capacitance at rfin,
nominal, at tt and ss_hot. Its figures below are an older record, of the four
extracted blocks with estimated wires of revision 5ca1903: the sweep was not
run again on the macro, and stands in signoff/pending. The package bench
(section 6) holds a 150 fF pad with its bond on the macro.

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

Each 150 fF cost 0.07 to 0.10 dB of NF and 0.6 to 0.7 dB of S11 at both
corners in that record. Adding its increase at ss_hot to the worst seed of
this revision's sign-off run, an estimate and not a run, gives nf about
4.16 dB and nf_gate about 4.45 dB with 300 fF, so the chip's pad and its
wiring should stay under about 300 fF.

6 Package and supply rejection
==============================

The package bench (benches/package.sp) puts the macro behind rfin's 1 nH
bond and 150 fF pad, with every supply and ground pin on its own 1 nH bond
from an ideal supply or the board's ground, to which the 50 ohm source and
the mixer load are referred (section 3). vss_in has two pins beside rfin,
each with its own bond. K is taken from 10 MHz to 10 GHz with both ports in
50 ohm, port 2 behind 10 nF on rfout, and the rest over the band with the
mixer load alone. The same bench takes the die's supply rejection: ripple at
the vdd pin of a second copy of the macro, every ground ideal, the port in
50 ohm. The figures below are from the run of section 4, nominal, on the
macro extracted whole.

==================================  ==========  ==========  ==========  ==========
Figure                              tt          ss_hot      ss_cold     ff_cold
==================================  ==========  ==========  ==========  ==========
Package K, least                    1.77        1.81        1.84        1.36
Package S11, worst, dB              -15.69      -14.46      -15.00      -14.07
Package gain, least, dB             16.99       16.20       16.06       17.33
Package NF, worst, dB               3.30        4.08        3.10        2.55
Package supply to rfout, dB         -11.88      -12.06      -12.10      -11.92
Die vdd to rfout, worst, dB         -27.33      -21.98      -23.14      -24.12
==================================  ==========  ==========  ==========  ==========

K stays above 1 from 10 MHz to 10 GHz at every corner, so the packaged
amplifier is unconditionally stable with these bonds. The package's supply
reaches rfout at -11.9 to -12.1 dB, which misses the -20 dB stretch row: the
ripple current of the decoupling returns through the vss bond, and the input
stage's reference (vss_in) moves against the outside source's ground through
its two bonds. With those two bonds ideal the schematic read -28.9 dB at tt
(an earlier run, recorded in signoff/pending). The die alone rejects its
supply by 22 to 27 dB, because the bleed's source sits on vddb, fed through
40 ohm and held by about 135 pF (hf_rail).

The macro's own configuration (signoff/hf_lna.toml) takes the supply
impedance at the die, the magnitude of Z from vdd to vss from 10 MHz to 10 GHz with the same
bonds (benches/hf_lna.sp). Above the corner of the bonds and the decoupling
it settles at hf_decap's damping resistance, 7.6 ohm at tt, and its highest
value lies 0.28 to 0.41 dB over that plateau at the five corners of that
configuration, the highest at ss_hot (limit 1 dB, ``signoff run
signoff/hf_lna.toml`` in the same run of ``.ci/run``), so the decoupling
makes no peak in the band or out of it.

7 Enable mode
=============

en is a 1.8 V CMOS input, high for on, driven in every bench through 1 kohm
with 1 ns edges. A kit inverter in hf_bias makes its complement. With en low
the bias core and its start-up injector are held off, vbp and vbb are pulled
to vdd and vb4 and vbn to vss, so every stage is cut off and rfout falls to
vss through the mixer's load. The model is a model of the on state only. The
table below gives the modes from the run of section 4 and, for the off
current, from the macro's own configuration in the same run.

=====================================  ==========  ==========  ==========  ==========
Figure                                 tt          ss_hot      ss_cold     ff_cold
=====================================  ==========  ==========  ==========  ==========
Supply current on, mA                  13.56       11.97       8.61        14.82
Gain with en low, rfin to rfout, dB    -37.00      -38.25      -38.05      -35.83
Turn-on from en rising, us             0.96        1.23        1.23        0.73
Tone gain 3 us after en, error, dB     1.2e-7      7.9e-7      5.9e-7      2.2e-8
Start-up with en after supply, ratio   1.000       1.000       1.000       1.000
=====================================  ==========  ==========  ==========  ==========

The supply current with en low is 0.011 uA at tt (limit 1 uA) and 0.061 uA at
ff, 1.98 V, 85 C with low resistors (ff_hot, limit 10 uA), the mean of the
last 0.5 ms of a 2 ms transient (benches/off.sp). Turn-on is the time from
the en edge until the supply current is within 1% and every bias line, z and
rfout within 10 mV of a copy started from the operating point. A 900 MHz
tone that starts 3 us after the edge then gives the same gain as that copy.
The start-up ratio is the bias current after en rises at 30 us, on a supply
that ramped in 10 us with en low, over its value after a pulse start.

8 Supply power
==============

Supply power follows the constant-gm currents, which follow the bias resistor
as about 1/R squared, and the specification bounds it at tt only. The table
below gives it at the four sign-off corners from the run of section 4 on the
macro (the startup testbench at tt, the model testbench's operating point at
the other three), and at three crossings from ``make crossings``, an older
record on the four extracted blocks with estimated wires of revision 5ca1903,
not run again on the macro (signoff/pending).

==========================================  ==========  ==================
Condition                                   Power, mW   Source
==========================================  ==========  ==================
tt, 1.8 V, 27 C                             24.40       macro
ss_hot                                      19.39       macro
ss_cold                                     13.95       macro
ff_cold, 1.98 V                             29.33       macro
tt, high resistors                          20.42       blocks, 5ca1903
tt, low resistors                           30.73       blocks, 5ca1903
ff, 1.98 V, 85 C, low resistors             40.27       blocks, 5ca1903
==========================================  ==========  ==================

The power aimed at for tt was 22.5 mW, and it is not met. The output sink
carries 3.2 mA at tt, because it must carry 2.1 mA at ss_cold to follow a
1.7 GHz blocker into the mixer load (doc/failures.rst, section 18).

9 Typical curves
================

Figure 1 gives the voltage gain from the port to rfout and S11 over the band
at every corner, and figure 2 the noise figure, both from the macro extracted
whole in the run of section 4 (``make datasheet`` reads that run).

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

The crossing of the lines (0.43 dBm, ``make datasheet``) sits 0.2 dB above
the model's IIP3 row figure (0.21 dBm), which is the worse side of one
two-tone 35 dB under the fitted intercept.

10 Layout
=========

The macro hf_lna is drawn by layout/hf_lna.tcl from the six drawn blocks,
with the wires between them, the metal5 supply straps and the pins on the
macro's edge, and is 494.02 by 249.75 um (123,381 um2). ``make layout``
writes its GDS and a LEF written by Magic into build/. It passes DRC (KLayout
and Magic), LVS (netgen) against ip/hf_lna.spice, extraction and its LEF
check in its own configuration (signoff/hf_lna.toml), and every bench of this
datasheet runs the macro extracted whole. The input side is marked as its own
substrate with the kit's isolation layer, so vss and vss_in stay apart in the
extraction. Each block passes DRC, LVS and its own rows alone, and every
supply path, the macro's straps and vias included, meets the kit's average
current limits at the highest current of the corners and crossings
(``make density``, worst ratio 0.80). The floorplan and the pins are in the
layout document. The sizes printed by the layout scripts are given below.

==========  ===============  ===========================================
Block       Width x height   Contents
            um
==========  ===============  ===========================================
hf_lna      494.02 x 249.75  the six blocks, straps, pins
hf_match    190.90 x 135.90  ESD pair, Cin in its tap ring, M1 with its
                             dummies, Rf, Mp
hf_cancel   96.00 x 75.90    M2 fingers around M3 in its deep n-well,
                             Cc3, the bleed under its coupling capacitor,
                             the capacitor at z
hf_rail     302.40 x 75.66   24 resistor units (40 ohm) and about 135 pF
                             of MOS capacitance for vddb
hf_outbuf   103.96 x 54.00   M4 in its deep n-well, M5, gate filters
hf_bias     189.12 x 57.92   beta multiplier, start-up, four references,
                             level diode, enable inverter and switches
hf_decap    178.27 x 97.53   about 103 pF of MOS capacitance behind
                             7.6 ohm
==========  ===============  ===========================================

.. figure:: figures/hf_lna_layout.png

   Figure 4. The macro hf_lna.

.. figure:: figures/hf_match_layout.png

   Figure 5. hf_match.

.. figure:: figures/hf_cancel_layout.png

   Figure 6. hf_cancel.

.. figure:: figures/hf_outbuf_layout.png

   Figure 7. hf_outbuf.

.. figure:: figures/hf_bias_layout.png

   Figure 8. hf_bias.

11 Model
========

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
gm2       mS      80.52       63.99       64.58       103.1       M2 transconductance
gds2      mS      2.136       2.312       2.178       2.670       M2 output conductance
gmb       mS      13.02       11.24       11.30       15.23       bleed transconductance, from x
agb               0.9621      0.9663      0.9659      0.9571      coupling of x to the gate of the bleed
gbz       mS      0.8032      0.6648      0.5783      0.9533      bleed output conductance at z
gm3       mS      16.79       13.96       16.21       20.51       M3 transconductance
gs3       mS      1.258       0.8984      0.9221      1.761       M3 output and body conductance at z
ag3               0.9928      0.9936      0.9936      0.9919      coupling of y to the gate of M3
gm4       mS      48.16       40.79       42.47       69.34       M4 transconductance
ag4               0.9570      0.9622      0.9622      0.9509      coupling of z to the gate of M4
gds4      mS      1.898       1.242       1.396       2.623       M4 output conductance
gds5      mS      0.8537      0.7735      0.5935      0.9376      M5 output conductance
k3        A/V3    -5.953      -5.600      -7.707      -15.03      cubic on the signal of M4
cr        fF      119.2       132.7       125.3       105.1       rfin to vss, the ESD pair and wiring
cx        fF      1211.0      1199.9      1213.0      1223.5      x to vss
cxy       fF      39.28       37.39       37.38       40.95       x to y
cxz       fF      119.7       114.5       114.3       124.4       x to z
cy        fF      252.1       267.8       262.3       235.8       y to vss
cyz       fF      40.47       39.66       39.68       41.34       y to z
cz        fF      1085.8      1195.1      1185.5      980.6       z to vss
czo       fF      253.9       253.9       259.0       248.8       z to rfout
co        fF      335.7       363.7       356.0       306.5       rfout to vss, without the load
n1        mS      54.60       48.55       44.38       63.23       M1 noise, gamma gm
np        mS      12.09       10.71       10.41       13.76       Mp noise, gamma gm
n2        mS      158.5       134.2       122.5       194.4       M2 noise, gamma gm
nb        mS      13.40       12.11       11.30       14.75       bleed noise, gamma gm
n3        mS      22.99       20.22       22.08       29.55       M3 noise, gamma gm
n4        mS      82.09       73.88       74.82       124.7       M4 noise, gamma gm
n5        mS      63.29       55.36       54.51       74.31       M5 noise, gamma gm
vx0       V       0.8289      0.8190      0.8340      0.8303      x and y at the operating point
vz0       V       0.8184      0.6292      0.6969      1.022       z at the operating point
vo0       V       0.5709      0.5456      0.5895      0.6036      rfout at the operating point
id1       mA      2.370       2.150       1.502       2.505       M1 and Mp current
id2       mA      6.873       5.834       4.073       7.797       M2 current, M3 and bleed together
id4       mA      3.760       3.477       2.678       3.932       M4 current
id5       mA      3.189       2.932       2.088       3.329       M5 current
idd       mA      13.56       11.97       8.614       14.82       supply current
========  ======  ==========  ==========  ==========  ==========  ========================================

The high pass that feeds the cubic (tw, 10 ns) is left at its default. k3
comes out negative, a compressive cubic, at every corner.

The model testbench checks the model against the transistors at each corner
of that run as below. Gain is taken from the port to rfout at 900 MHz, NF at
900 MHz with the noiseless source referred to 290 K.

=========================  ==========  ==========  ==========  ==========
Check                      tt          ss_hot      ss_cold     ff_cold
=========================  ==========  ==========  ==========  ==========
Gain, model, dB            17.58       16.51       16.58       18.10
Gain, transistors, dB      17.39       16.46       16.36       17.78
NF, model, dB              2.87        3.74        2.78        2.07
NF, transistors, dB        2.96        3.82        2.84        2.19
IIP3 of the fit, dBm       0.37        -1.41       -2.00       2.03
IIP3, model two-tone, dBm  0.21        -1.53       -2.14       1.78
Fit levels kept            5 of 5      5 of 5      5 of 5      5 of 5
Fit top level, dBm         -20.5       -20.5       -20.5       -20.5
Fit residual, dB           0.0005      0.0009      0.0006      0.0006
=========================  ==========  ==========  ==========  ==========

The model's NF is 0.06 to 0.12 dB under the transistors'. It leaves out the
noise of the bias lines and of the gate return resistors, and takes the gates
of M3, M4 and the bleed as fixed fractions of y, z and x. The model's
two-tone follows the closed form of its fit within 0.26 dB. Every level of
the fit now stays inside the output's swing, because rfout sits 0.37 to
0.49 V above M5's VDSsat. The transistors' two-tone at -36 dBm a tone, an
older record on the four blocks with estimated wires (revision 5ca1903,
doc/linearity.rst), lies 0.07 to 0.87 dB over this model's two-tone
at the four corners; it was not run again on the macro.
