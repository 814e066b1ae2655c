haulfront linearity
###################

1 Design
========

The amplifier's linearity is set by its output and by the follower M3. rfout
sits 0.55 to 0.60 V above vss, held there by a low-threshold diode in the
bias block, and the sink M5 needs 0.10 to 0.18 V, so the output has 0.37 to
0.49 V of down-swing at the sign-off corners (the budget testbench prints it
as downswing_v). M3 carries the signal current of both common-source devices
on top of its standing current, and cuts off at the peaks of x when a large
signal reaches the port. Below these limits the distortion is soft. Above
them the output clips or M3 cuts off, which sets the input compression point.

The model (model/hf_lna.va) carries one cubic, on M4's signal. The model
testbench fits it at each corner from 900 MHz transistor transients through
50 ohm and Cin at five source EMFs from 12 to 60 mV, keeps only the levels
whose least rfout stays above M5's VDSsat, and fits the complex fundamental
against the EMF (a phasor fit). Every input power is the available power of
the source, EMF squared over 8 x 50 ohm. The model's IIP3 row is then a
two-tone transient on the model at 900 and 910 MHz, each tone 35 dB below the
fitted intercept.

2 Transistors against the model
===============================

``make twotone`` runs a two-tone transient at 900 and 910 MHz on the extracted
amplifier at -42 and -36 dBm a tone at every corner, and the same at ss_cold
with five mismatch seeds. Each run starts on the operating point, settles
100 ns and reads one 100 ns period of the 10 MHz spacing, with a 4 ps step and
reltol 1e-5. The table below sets the worse side of each run beside the model
testbench's figures at the same corner. The run was made once on revision
5ca1903 and took 36 min 51 s.

=========  ==========  ==========  ==========  ==========  ==========
Corner     -42 dBm     -36 dBm     Model fit   Model       Model less
           a tone      a tone      closed      two-tone    transistors
                                   form                    (-36 dBm)
=========  ==========  ==========  ==========  ==========  ==========
tt         2.04        0.73        0.46        0.30        -0.43
ss_hot     0.53        -1.46       -1.32       -1.44       +0.02
ss_cold    -2.66       -1.44       -1.95       -2.08       -0.64
ff_cold    2.31        2.65        2.11        1.85        -0.80
=========  ==========  ==========  ==========  ==========  ==========

All figures are IIP3 in dBm of available source power, on the extracted
layout. The transistor columns come from ``make twotone``, the model columns
from the model testbench in the run of ``.ci/run`` named in the datasheet.
The model follows the closed form of its fit within 0.26 dB. Against the
transistors at -36 dBm a tone it is 0.02 dB over to 0.80 dB under at the four
corners, so it is pessimistic or equal and no corner differs by more than
1 dB.

The transistors' intercept no longer holds between the two levels. It moves
by 1.3 dB at tt, 2.0 dB at ss_hot, 1.2 dB at ss_cold and 0.3 dB at ff_cold
from -42 to -36 dBm a tone, so the third-order products do not fall 3 dB per
dB of input there, and against the -42 dBm figures the model differs by up to
2.0 dB (ss_hot). The products at -42 dBm lie 78 to 89 dB under the tones,
well above the numerical floor of the run. Their slope was not isolated. Two
common-source devices of opposite type now drive z, and their third-order
terms add with opposite signs, which can make the products of a small signal
fall faster than the cube of the input. At every level the intercept stays
far above the -10 dBm of the specification.

The five seeds at ss_cold give the spread below, against -2.66 and -1.44 dBm
without mismatch. Every seed stays above the -10 dBm of the specification.

=======  ============  ============
Seed     -42 dBm, dBm  -36 dBm, dBm
=======  ============  ============
1        -3.25         -2.40
2        -2.64         -1.58
3        -2.62         -1.44
4        -2.86         -1.74
5        -2.49         -1.41
=======  ============  ============

3 Input compression point
=========================

The compression testbench of the same target steps one 900 MHz tone from
-45 dBm in 3 dB steps, then 1 dB steps, until the gain from the EMF to rfout
has fallen 2 dB, and interpolates the 1 dB point (``hfmeas::p1db_dbm``). The
table gives it as available source power, with the least rfout at the
highest level below it.

=========  ==========  ===============
Corner     P1dB, dBm   Least rfout, V
=========  ==========  ===============
tt         -10.91      0.044
ss_hot     not given   not given
ss_cold    -11.70      0.095
ff_cold    not given   not given
=========  ==========  ===============

At ss_hot and ff_cold the run gave no figure. At one level (-11 dBm at ss_hot,
-10 dBm at ff_cold) ngspice stopped the transient on a time step too small at
rfin, the testbench's gain at that level could not be evaluated, and the post
script refuses a run with an unread level. The same level run alone, with
Gear integration or with reltol 1e-4, stopped in the same way. The output
swing that the testbench prints at each level fell 1 dB near -13 dBm at
ss_hot (17.12 dB at -45 dBm, 16.09 dB at -13 dBm) and between -11 and -9 dBm
at ff_cold (16.90 dB at -45 dBm, 16.15 dB at -11 dBm, 15.11 dB at -9 dBm).
These are estimates from the printed swings, not figures of the testbench.
Both corners are listed in signoff/pending.

P1dB rose from -13.5 to -10.9 dBm at tt and from -15.8 to -11.7 dBm at
ss_cold against the circuit before the re-centring, because rfout now sits
0.37 to 0.49 V above M5's VDSsat instead of 0.16 to 0.21 V. At P1dB the output
still swings down to within 0.04 to 0.10 V of vss. rfout is DC coupled to the
mixer switches, so their common mode now sits at 0.55 to 0.60 V.
