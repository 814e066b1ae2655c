haulfront crossing runs
#######################

1 Runs
======

The sign-off corners do not reach every crossing of the specification's
ranges. The benches were therefore run once, outside CI, at the nine
crossings below, with ``make crossings`` (scripts/crossings.sh, which writes
build/crossings.toml and runs each bench at each crossing with
``signoff sim``, one at a time, without mismatch). All figures come from the
schematic of the circuit as committed with this document. The corners give
process, supply, temperature and the resistor and capacitor corner.

==============  ====================  =====  =====  ====  =====  =====  =====  =====
Crossing        Corner                Gain   S11    K     NF     NF     Tone   Idle
                                      dB     dB           max    900    dB     mV
==============  ====================  =====  =====  ====  =====  =====  =====  =====
ss_cold_high    ss 1.98 V -40 C high  17.86  -12.9  16.9   2.79   2.56  17.84   0.23
ss_hot_rlow     ss 1.62 V 85 C low    16.33  -13.1  20.6   4.08   3.80  16.28   0.03
ff_hot_low      ff 1.62 V 85 C low    16.45  -12.3  18.3   3.93   3.58  16.43   0.04
ff_hot_high     ff 1.98 V 85 C low    17.66  -11.6  16.8   3.76   3.36  17.64   0.05
ff_cold_rhigh   ff 1.98 V -40 C high  17.71  -12.5  16.0   2.74   2.41  17.69   0.22
tt_rhigh        tt 1.80 V 27 C high   17.89  -12.8  16.8   3.34   3.13  17.87   0.25
tt_rlow         tt 1.80 V 27 C low    17.84  -12.0  17.9   3.36   3.01  17.82   0.04
sf_hot_low      sf 1.62 V 85 C high   17.40  -12.5  15.7   3.89   3.73  17.37   0.25
fs_cold_low     fs 1.62 V -40 C high  17.21  -13.2  18.8   3.10   2.85  17.17   0.12
==============  ====================  =====  =====  ====  =====  =====  =====  =====

Every crossing meets the gain, S11, stability, quiet and NF limits of the
specification. The lowest NF margin is at ss_hot_rlow (4.08 dB at 400 MHz).
The runs take no mismatch samples.

2 Misses and mends
==================

The first two passes of these runs found misses that were mended in the
circuit (doc/failures.rst, sections 7 and 8). With 0.15 um devices for M1 and
M2, NF reached 4.96 dB at ff_hot_low with a gain of 11.54 dB. With 0.18 um
devices and Rf of 300 ohm, NF reached 4.52 dB at ss_hot_rlow. The table above
is the third pass, on the circuit as committed.

The startup bench holds a pulse-started run to a floor of 10 uA, which serves
at any corner. Its runs at the nine crossings are in the table below, on the
schematic, from ``make crossings`` on the circuit as committed with this
document. The multiplier starts on the 10 us and on the 1 ms ramp at every
crossing, and the injector is off afterwards.

==============  ==========  =======  ============  ========
Crossing        bias_ratio  bias_ua  startup_ua    power_mw
==============  ==========  =======  ============  ========
ss_cold_high    1.000       35.42    4.4e-4        19.52
ss_hot_rlow     1.000       74.54    1.3e-6        28.24
ff_hot_low      1.000       70.15    2.2e-6        28.62
ff_hot_high     1.000       73.67    1.2e-3        40.48
ff_cold_rhigh   1.000       33.91    5.9e-3        20.06
tt_rhigh        1.000       41.08    1.6e-4        20.13
tt_rlow         1.000       64.86    2.9e-6        30.38
sf_hot_low      1.000       44.80    1.2e-5        19.41
fs_cold_low     1.000       33.18    8.6e-7        13.13
==============  ==========  =======  ============  ========

Both ramps give the same figures to four digits at every crossing. The least
multiplier current is 33.2 uA at fs_cold_low. Supply power reaches 40.5 mW at
ff_hot_high, where low resistors and 1.98 V raise every mirror current. The
specification bounds power at the typical corner only.

The budget bench agreed with ``.noise`` within 0.05 to 0.17 dB at every
crossing.
