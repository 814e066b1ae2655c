haulfront crossing runs
#######################

1 Runs
======

The sign-off corners do not reach every crossing of the specification's
ranges. The benches were therefore run once, outside CI, at the nine
crossings below, with ``make crossings`` (scripts/crossings.sh, which writes
build/crossings.toml and runs each bench at each crossing with
``signoff sim``, one at a time, without mismatch). All figures come from the
extracted layout of the four blocks, with the ESD pair at rfin and the
estimated wires between them, on the re-centred circuit of revision 5ca1903.
The corners give process, supply, temperature and the resistor and capacitor
corner. The whole run took 32 min 29 s on one ngspice thread, beside other
runs on the same machine.

==============  ====================  =====  =====  ====  =====  =====  =====  =====  =====  ======
Crossing        Corner                Gain   S11    K     NF     NF     NF     Tone   Idle   Down  
                                      dB     dB           max    900    gate   dB     mV     swing 
==============  ====================  =====  =====  ====  =====  =====  =====  =====  =====  ======
ss_cold_high    ss 1.98 V -40 C high  17.17  -11.7  22.2   2.61   2.57   2.84  17.16   0.27   0.500
ss_hot_rlow     ss 1.62 V 85 C low    16.57  -11.2  22.0   3.60   3.54   3.79  16.55   0.05   0.360
ff_hot_low      ff 1.62 V 85 C low    16.67  -10.9  22.0   3.43   3.34   3.63  16.65   0.04   0.355
ff_hot_high     ff 1.98 V 85 C low    17.57  -10.6  21.2   3.29   3.15   3.50  17.56   0.06   0.378
ff_cold_rhigh   ff 1.98 V -40 C high  17.54  -11.4  22.4   2.48   2.40   2.73  17.52   0.28   0.478
tt_rhigh        tt 1.80 V 27 C high   17.23  -11.9  22.7   3.20   3.14   3.48  17.21   0.29   0.418
tt_rlow         tt 1.80 V 27 C low    17.49  -11.0  21.1   3.01   2.87   3.19  17.48   0.03   0.422
sf_hot_low      sf 1.62 V 85 C high   16.77  -11.6  22.5   3.80   3.73   4.10  16.75   0.31   0.331
fs_cold_low     fs 1.62 V -40 C high  16.63  -11.9  23.6   2.81   2.77   3.05  16.61   0.29   0.499
==============  ====================  =====  =====  ====  =====  =====  =====  =====  =====  ======

Every crossing meets the gain, S11, stability, quiet and NF limits of the
specification, and the own rows nf_gate (4.5 dB) and downswing (0.3 V). The
least NF margin is at sf_hot_low, 3.80 dB without and 4.10 dB with the gate
resistances, and the least down-swing, 0.331 V, is at the same crossing,
where slow nMOS devices with fast pMOS devices raise VDSsat of M5. The runs
take no mismatch samples.

The startup bench holds a pulse-started run to a floor of 10 uA, which serves
at any corner. Its runs at the nine crossings are in the table below, with
the budget testbench's m2_margin_v (own row m2_headroom) and its difference
to ``.noise`` (error_db). The budget's own rows are read from the log of its
command, because the crossing log holds only the first figures of its line.

==============  ==========  =======  ============  ========  ===========  ========
Crossing        bias_ratio  bias_ua  startup_ua    power_mw  m2_margin_v  error_db
==============  ==========  =======  ============  ========  ===========  ========
ss_cold_high    1.000       35.19    4.4e-04       20.23     0.910        0.21    
ss_hot_rlow     1.000       74.17    1.3e-06       29.18     0.367        0.27    
ff_hot_low      1.000       70.44    2.2e-06       28.97     0.484        0.28    
ff_hot_high     1.000       73.96    1.2e-03       40.27     0.759        0.25    
ff_cold_rhigh   1.000       34.11    5.9e-03       20.17     1.025        0.19    
tt_rhigh        1.000       41.07    1.6e-04       20.41     0.750        0.24    
tt_rlow         1.000       64.83    3.0e-06       30.73     0.633        0.25    
sf_hot_low      1.000       45.16    1.0e-05       19.40     0.584        0.28    
fs_cold_low     1.000       32.79    8.7e-07       13.88     0.622        0.22    
==============  ==========  =======  ============  ========  ===========  ========

Both ramps give the same figures to four digits at every crossing. The
multiplier starts on the 10 us and on the 1 ms ramp at every crossing, and
the injector is off afterwards. The least multiplier current is 32.8 uA at
fs_cold_low. Supply power reaches 40.3 mW at ff_hot_high, where low resistors
and 1.98 V raise every mirror current, and 30.7 mW at tt with low resistors.
The specification bounds power at the typical corner only. M2's margin over
VDSsat is at least 0.367 V (ss_hot_rlow), against 0.197 V on the previous
drawing.

``make crossings`` ends with status 1 on this circuit, although every figure
above was printed. ``signoff sim`` exits non-zero when a row misses at the
corner it runs, and it holds every row at each crossing, so the power row,
which the specification sets at tt alone, misses at the four crossings over
25 mW (ss_hot_rlow, ff_hot_low, ff_hot_high and tt_rlow). The stretch row
nf_stretch, also set at tt alone, is printed as missed at most crossings and
gates nothing. The exit status of each run was not kept, so whether another
row missed is read from the figures above, which meet every other row.

2 Misses and mends
==================

The first two passes of these runs, on the schematic of the first circuit,
found misses that were mended in the circuit (doc/failures.rst, sections 7
and 8). With 0.15 um devices for M1 and M2, NF reached 4.96 dB at ff_hot_low
with a gain of 11.54 dB. With 0.18 um devices and Rf of 300 ohm, NF reached
4.52 dB at ss_hot_rlow. A third pass on the schematic met every row at every
crossing, with a worst NF of 4.08 dB.

On the extracted blocks of the previous drawing, the own row m2_headroom read
0.197 V at ss_hot_rlow. The re-centred circuit lifts z with the low-threshold
M3, and the same crossing now reads 0.367 V.
