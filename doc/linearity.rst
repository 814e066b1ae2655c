haulfront linearity
###################

1 Design
========

The amplifier's linearity is set by its output. rfout sits 0.39 to 0.47 V
above vss and the sink M5 needs 0.15 to 0.26 V, so the output has 0.16 to
0.21 V of down-swing (the budget testbench prints it as downswing_v). Below
that swing the distortion is soft. On the extracted amplifier at tt, the
compression from the source EMF to rfout comes in about equal parts from the
matching stage (y against x) and from the output follower M4 (rfout against
z), while M3 adds almost none (one 900 MHz transient at 10 and 40 mV of EMF).
Above that swing M5 leaves saturation and the output clips, which sets the
input compression point.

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
reltol 1e-5 (halving the step moves the intercept by 0.02 dB). The table below
sets the worse side of each run beside the model testbench's figures at the
same corner.

=========  ==========  ==========  ==========  ==========  ==========
Corner     -42 dBm     -36 dBm     Model fit   Model       Model less
           a tone      a tone      closed      two-tone    transistors
                                   form                    (-42 dBm)
=========  ==========  ==========  ==========  ==========  ==========
tt         -1.83       -1.89       -2.31       -2.43       -0.60
ss_hot     -4.25       -4.31       -4.68       -4.76       -0.51
ss_cold    -4.63       -4.74       -5.03       -5.16       -0.53
ff_cold    0.64        0.60        -0.06       -0.29       -0.93
=========  ==========  ==========  ==========  ==========  ==========

All figures are IIP3 in dBm of available source power, on the extracted
layout. The transistor columns come from ``make twotone``, the model columns
from the model testbench in the run of ``.ci/run`` named in the datasheet.
The model follows the closed form of its fit within 0.25 dB, and reads 0.5 to
0.9 dB under the transistors at every corner, so it is pessimistic and no
corner differs by more than 1 dB. The gap lies between the single-tone
compression that the fit takes and the two-tone, which the fit reads 0.4 to
0.7 dB low. Its cause was not isolated. The fit's top levels (-24.9 to
-20.5 dBm) can hold fifth-order terms that the cubic takes in.

The transistors' intercept holds within 0.12 dB between the two levels at
every corner, so the third-order products fall 3 dB per dB of input there.
At -60 dBm a tone the products fall to the numerical floor of the run (2 to
5 nV against 1.5 nV in the neighbouring bins), and that level is not used.
At ss_cold and -36 dBm a tone the least rfout reaches 0.226 to 0.254 V, at the
edge of M5's VDSsat (0.15 V at the operating point, more under the swing), and
the intercept still agrees with -42 dBm within 0.12 dB.

The five seeds at ss_cold give the spread below, at -36 dBm a tone, against
-4.74 dBm without mismatch. Mismatch moves the intercept by 0.32 dB (one
standard deviation), and every seed stays above the -10 dBm of the
specification.

=======  ============
Seed     IIP3, dBm
=======  ============
1        -4.19
2        -4.65
3        -5.11
4        -4.59
5        -4.66
=======  ============

3 Input compression point
=========================

The same target steps one 900 MHz tone from -45 dBm in 3 dB steps, then 1 dB
steps, until the gain from the EMF to rfout has fallen 2 dB, and interpolates
the 1 dB point (``hfmeas::p1db_dbm``). The table gives it as available source
power, with the least rfout at the highest level below it.

=========  ==========  ===============
Corner     P1dB, dBm   Least rfout, V
=========  ==========  ===============
tt         -13.45      0.061
ss_hot     -15.15      0.146
ss_cold    -15.83      0.031
ff_cold    -12.27      0.018
=========  ==========  ===============

P1dB sits 11 to 12 dB below the two-tone intercept, against 9.6 dB for a pure
cubic, because the output clips first. At every corner the output swings down
to within 0.02 to 0.15 V of vss at P1dB, with M5 in triode.

A P1dB near -16 dBm at the slow corners is adequate for a sub-GHz receiver
whose blockers are filtered ahead of the antenna port, and low for one that
must take blockers near -10 dBm. The down-swing is the lever. rfout is set by
the vb4 replica in hf_bias (XM12 on XR4, level at 0.4 V), and raising it by
0.1 V (XR4 from 3.2 to about 4.0 kohm) would widen the down-swing from 0.16 to
0.26 V at ss_cold, worth about 4 dB of P1dB if the clip stays the limit. This
is an estimate and was not run. M4 keeps over 1 V of drain-source voltage at
1.62 V, so the follower itself has room. The cost falls on the mixer. rfout is
DC coupled to the switches, so their common mode rises by 0.1 V, which takes
0.1 V of gate overdrive from nMOS switches at a given LO swing, or needs a
coupling capacitor and its own bias at the mixer input.
