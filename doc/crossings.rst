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
ss_cold_high    ss 1.98 V -40 C high  16.70  -14.7  16.3   3.12   2.75  16.68   0.20
ss_hot_rlow     ss 1.62 V 85 C low    15.84  -13.6  19.7   4.43   4.04  15.80   0.04
ff_hot_low      ff 1.62 V 85 C low    11.54  -13.1  20.4   4.96   4.47  11.54   0.05
ff_hot_high     ff 1.98 V 85 C low    12.73  -13.2  18.7   4.59   4.01  12.73   0.06
ff_cold_rhigh   ff 1.98 V -40 C high  15.12  -12.8  16.0   2.97   2.40  15.10   0.20
tt_rhigh        tt 1.80 V 27 C high   15.45  -13.7  16.6   3.71   3.35  15.44   0.20
tt_rlow         tt 1.80 V 27 C low    15.47  -13.5  18.0   3.91   3.41  15.47   0.04
sf_hot_low      sf 1.62 V 85 C high   15.05  -13.1  15.6   4.21   3.92  15.03   0.20
fs_cold_low     fs 1.62 V -40 C high  14.80  -14.1  18.6   3.55   3.13  14.78   0.09
==============  ====================  =====  =====  ====  =====  =====  =====  =====

2 Misses
========

Fast and hot misses the noise figure. At ff, 85 C and 1.62 V with low
resistors NF reaches 4.96 dB at 400 MHz, and at 1.98 V it reaches 4.59 dB,
against the specification's 4.5 dB. Gain there is 11.54 dB, 0.54 dB above its
limit. The budget bench at ff_hot_low shows the cause. Rf is 252 ohm and M1
runs 3.2 mA, so ro1 with rop holds |vy/vx| to 3.4 against 4.7 at tt. The
signal current into z falls from 83 to 69 mS, while the conductance at z rises
from 22.9 to 27.9 mS, which doubles the share of M4 and M5. This is not mended
yet and stands in signoff/pending. ss_hot_rlow (4.43 dB) has less than 0.1 dB
of margin before mismatch.

The startup bench did not give figures at the crossings. Its script holds the
design value of the multiplier current for the four sign-off corners only and
refuses any other corner, as it must. An earlier run of the same bench, with
the first vbp and vbb units, started the multiplier on both ramps at seven
crossings (doc/hf_bias.rst, section 5).

The budget bench agreed with ``.noise`` within 0.07 to 0.23 dB at every
crossing.
