haulfront crossing runs
#######################

1 Runs
======

The sign-off corners do not reach every crossing of the specification's
ranges. The benches were therefore run once, outside CI, at the nine
crossings below, with ``make crossings`` (scripts/crossings.sh, which writes
build/crossings.toml and runs each bench at each crossing with
``signoff sim``, one at a time, without mismatch). All figures come from the
extracted layout of the four blocks, with the estimated wires between them, on
the circuit as committed with this document. The corners give process, supply,
temperature and the resistor and capacitor corner. The whole run took 32 min
on one ngspice thread.

==============  ====================  =====  =====  ====  =====  =====  =====  =====
Crossing        Corner                Gain   S11    K     NF     NF     Tone   Idle
                                      dB     dB           max    900    dB     mV
==============  ====================  =====  =====  ====  =====  =====  =====  =====
ss_cold_high    ss 1.98 V -40 C high  17.31  -12.2  21.0   2.82   2.65  17.29   0.27
ss_hot_rlow     ss 1.62 V 85 C low    15.83  -12.4  25.1   4.12   3.91  15.78   0.05
ff_hot_low      ff 1.62 V 85 C low    16.06  -11.8  22.9   3.96   3.68  16.04   0.06
ff_hot_high     ff 1.98 V 85 C low    17.27  -11.3  21.2   3.79   3.44  17.25   0.07
ff_cold_rhigh   ff 1.98 V -40 C high  17.22  -12.0  20.0   2.78   2.51  17.20   0.26
tt_rhigh        tt 1.80 V 27 C high   17.32  -12.2  21.0   3.38   3.25  17.30   0.28
tt_rlow         tt 1.80 V 27 C low    17.41  -11.7  22.2   3.39   3.10  17.40   0.05
sf_hot_low      sf 1.62 V 85 C high   16.84  -11.9  20.0   3.95   3.88  16.81   0.29
fs_cold_low     fs 1.62 V -40 C high  16.61  -12.5  23.0   3.12   2.94  16.57   0.25
==============  ====================  =====  =====  ====  =====  =====  =====  =====

Every crossing meets the gain, S11, stability, quiet and NF limits of the
specification. The lowest NF margin is at ss_hot_rlow (4.12 dB). The runs take
no mismatch samples.

The startup bench holds a pulse-started run to a floor of 10 uA, which serves
at any corner. Its runs at the nine crossings are in the table below. The
multiplier starts on the 10 us and on the 1 ms ramp at every crossing, and the
injector is off afterwards.

==============  ==========  =======  ============  ========
Crossing        bias_ratio  bias_ua  startup_ua    power_mw
==============  ==========  =======  ============  ========
ss_cold_high    1.000       35.19    4.4e-4        19.57
ss_hot_rlow     1.000       74.17    1.3e-6        28.23
ff_hot_low      1.000       70.44    2.2e-6        28.56
ff_hot_high     1.000       73.96    1.2e-3        40.38
ff_cold_rhigh   1.000       34.11    5.9e-3        19.95
tt_rhigh        1.000       41.07    1.6e-4        20.12
tt_rlow         1.000       64.83    3.0e-6        30.35
sf_hot_low      1.000       45.16    1.0e-5        19.23
fs_cold_low     1.000       32.79    8.7e-7        13.28
==============  ==========  =======  ============  ========

Both ramps give the same figures to four digits at every crossing. The least
multiplier current is 32.8 uA at fs_cold_low. Supply power reaches 40.4 mW at
ff_hot_high, where low resistors and 1.98 V raise every mirror current. The
specification bounds power at the typical corner only.

The budget bench agreed with ``.noise`` within 0.08 to 0.19 dB at every
crossing. Its own figures were taken again at the hot crossings and at
tt_rlow, because the crossing log holds only the first of them, with
``signoff sim build/crossings.toml budget --corner CROSSING --samples 0``.
They are given in the table below.

==============  ==============  ============
Crossing        nf_gate_max_db  m2_margin_v
==============  ==============  ============
ss_hot_rlow     4.40            0.197
ff_hot_low      4.26            0.307
ff_hot_high     4.11            0.573
sf_hot_low      4.19            0.427
tt_rlow         3.68            0.475
fs_cold_low     3.34            0.518
==============  ==============  ============

2 Misses and mends
==================

The first two passes of these runs, on the schematic, found misses that were
mended in the circuit (doc/failures.rst, sections 7 and 8). With 0.15 um
devices for M1 and M2, NF reached 4.96 dB at ff_hot_low with a gain of
11.54 dB. With 0.18 um devices and Rf of 300 ohm, NF reached 4.52 dB at
ss_hot_rlow. A third pass on the schematic met every row at every crossing,
with a worst NF of 4.08 dB.

On the extracted blocks the own row m2_headroom, which holds M2's VDS - VDSsat
to 0.2 V at the four sign-off corners, reads 0.197 V at ss_hot_rlow. Low
resistors raise the constant-gm currents there, and with them VGS3, which
lowers z. Every row of the specification is still met at that crossing. The
case is listed in signoff/pending with its figure. NF with the gate
resistances is 4.40 dB at the same crossing without mismatch, 0.10 dB inside
the limit.
