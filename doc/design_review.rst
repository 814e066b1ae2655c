haulfront design review
#######################

1 Findings and their cover
==========================

The plan was reviewed twice before any circuit existed, by reading and by hand
calculation, and its layout and model part once more after the first circuit
was built. The table below keeps every finding that held for the plan, with
its severity, the fix or the reason for none, the test or run that covers it
and what that run gave. R1 to R12 are the first review, S1 to S5 the second
and E1 to E5 the review of the layout and model plan. Runs named ``signoff
run`` are the whole sign-off run of signoff/haulfront.toml on the circuit as
committed with this document. R and S results come from the schematic, E
results from the extracted layout unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - high
     - M3 carries all of gm2 vx on a small standing current and cuts off at
       vx = I3/gm2, which puts IIP3 near -12 dBm.
     - M3's gate returns to vdd through Rb3, so z = vdd - VGS3, and I3 is
       5.2 mA at tt (4.2 mA at ss_hot) with an overdrive near 0.5 V. The bleed
       is 31 to 35% of I2, above the plan's 30%, because a smaller bleed
       raises VGS3 and takes headroom from M2 (S2).
     - iip3 row on the model: worst -5.16 dBm at ss_cold (limit -10 dBm).
       ``make twotone`` on the extracted transistors: worst -4.74 dBm at
       ss_cold and -5.11 dBm over five seeds there (doc/linearity.rst).
   * - R2
     - high
     - A cubic fitted at 20 MHz, below Cin's corner, against the port voltage
       reads IIP3 17 to 27 dB high.
     - Superseded by S5: the cubic is fitted against the source EMF from
       900 MHz compression runs through 50 ohm and Cin.
     - tcltest: a known cubic behind 20 pF, fitted from 900 MHz compression,
       gives IIP3 0.14 dB above the closed form (0.13 dB of it is the 20 pF
       divider). The model bench fits at 900 MHz at every corner (S5).
   * - R3
     - high
     - One bias line fed both Mp, where its noise cancels, and the bleed, where
       it does not.
     - The bleed, M5 and Mp each have their own line and their own 20 kohm and
       5 pF gate filter (1.6 MHz) beside the device.
     - Budget bench, tt and ss_hot: the bias lines give 0.002 of F at both,
       the bleed 0.020 and 0.028, together about 2% of the excess noise.
   * - R4
     - high
     - The noise budget left out the bleed, the bias lines, M4 and M5 and the
       pole loss.
     - doc/noise_budget.rst writes every term on the node equations at x and
       y, with gamma from one-device runs at 900 MHz.
     - noise_budget row: 0.10 dB at tt (limit 0.5 dB). nf row: worst 4.10 dB
       at ss_hot over 10 seeds a corner.
   * - R5
     - high
     - Node x carries 1.3 to 2 pF, and with Rin near 65 ohm S11 at 1 GHz
       misses -9 dB.
     - gm1 set for Rin near 50 ohm with ro1 and rop, Cin 29 pF, unit fingers
       of 5 um for M2.
     - s11 row: worst -11.52 dB at ff_cold on the schematic, -11.26 dB on
       the four extracted blocks (CI run named in the README). hf_match's own
       row s11_alone: -11.20 dB at ff_cold, extracted.
   * - R6
     - medium
     - gds2, ro1 with rop and gmb3 cost 2 to 4 dB of gain.
     - M3 with its body at z, z at vdd - VGS3, and the gain taken from the
       operating point.
     - gain row: worst 17.07 dB at ss_cold. gain_target: 17.94 dB at tt.
   * - R7
     - medium
     - The start-up and stability figures pass broken circuits (a start-up
       branch that never turns off, a dead bias, an oscillation).
     - The startup bench runs ramps of 10 us and 1 ms, prints the start-up
       branch's current and the absolute bias current, and fails when the
       pulse-started run gives 10 uA or less (a running multiplier gives
       33 uA or more at every corner and crossing). The quiet row
       reads rfout after an input step.
     - startup row: 0.99999 to 1.000 at every corner and ramp. quiet row:
       worst 1.16 mV (limit 5 mV). Planted fault startup_injector_off (the
       injector's gate tied to vdd, in the schematic and the drawing alike)
       fails the startup row. hf_bias's own row startup_release (injector
       current after a 10 us ramp, at most 1 uA): worst 7.0e-4 uA at
       ff_cold, extracted. A start-up that relied on leakage at ss_cold was
       found by the function row after extraction and mended
       (doc/failures.rst, section 12).
   * - R8
     - medium
     - A resistor's temp= in ngspice 45 is offset by tnom, so a source at
       16.85 C sits at 317 K and NF reads low when hot.
     - The source resistor is noiseless (noisy=0) and NF is referred to 290 K
       in the measurement, whatever the corner temperature.
     - tcltest: a 3.01 dB matched attenuator reads 2.56, 3.01 and 3.49 dB at
       -40, 16.85 and 85 C, the known answers of S1.
   * - R9
     - medium
     - A quiet window at 20 ps steps over a 10 us ramp takes minutes a run.
     - The tone bench ramps in 1 us with steps of at most 1 ns, and a 10 ps
       breakpoint clock holds fine steps only over the quiet window and the
       tone. The startup bench takes coarse steps.
     - Timed once at tt: tone 19 s, ac 1.6 s, noise 2.4 s for 10 seeds,
       startup 2 to 4 s a ramp, budget 2 s. The whole sign-off run takes 33 s
       on 8 cores.
   * - R10
     - medium
     - I3 = I2 - Ib magnifies a mirror error of M1 to M2 by I2/I3.
     - M1 and M2 share length and current density, and M1 is placed at the
       edge of hf_match that abuts M2 (doc/layout.rst). The bleed is above 30%
       of I2 (R1).
     - ``make twotone`` at ss_cold with five seeds, -36 dBm a tone: IIP3
       -4.19 to -5.11 dBm on the extracted transistors, 0.32 dB standard
       deviation (doc/linearity.rst).
   * - R11
     - low
     - A res_high_po might be silent in .noise.
     - None needed, the combined models make it noisy.
     - tcltest: a lone res_high_po reads 4kTR of its operating-point
       resistance within 1e-6.
   * - R12
     - low
     - An S-parameter port left on rfout draws 7 mA and moves the gain.
     - Gain and S11 come from a copy with the mixer load alone. K comes from
       two further copies, each with a 50 ohm port behind 10 nF.
     - ac bench: gain_900_db from the copy without ports.
   * - S1
     - high
     - An attenuator test that expects NF equal to its loss at -40 and 85 C
       forces the source to the corner temperature, which hides 0.6 dB at
       ss_hot.
     - The known answer is F = 1 + (L - 1) T/290 with the attenuator at T.
     - tcltest: 3.49 dB at 85 C and 2.56 dB at -40 C for 3.01 dB of loss.
   * - S2
     - high
     - M3 over M2 runs out of headroom at slow and hot, where the constant-gm
       current and VGS3 are high.
     - The stack is budgeted at every corner. In this bias the currents at
       ss_hot are 7% below tt, because Rb is high there, and the bleed tracks
       I2 by the same law. The own row m2_headroom holds VDS - VDSsat of M2
       to 0.2 V at every corner.
     - m2_headroom row: 0.36 V at ss_hot, z at 0.50 V. The IIP3 part of the
       case waits for the model.
   * - S3
     - high
     - A start-up too weak for a 1 ms ramp passes when both runs stay dead.
     - The pulse fires 5 us after the ramp ends, and the script fails unless
       the pulse-started current is above 10 uA, a floor that holds at any
       corner.
     - startup row and the startup_injector_off fault, as R7. ``make
       crossings``: both ramps start the multiplier at all nine crossings
       (33.2 uA least, at fs_cold_low), on the schematic.
   * - S4
     - high
     - K is taken with the output follower at a false operating point.
     - Port 2 sits behind 10 nF with the mixer load kept, and the ac script
       fails unless both copies sit within 10 mV of the main copy's rfout.
     - ac bench: rfout 0.428 V in all three copies at tt. stability row:
       least K 16.9.
   * - S5
     - high
     - A cubic fitted against v(x) puts M1's cancelled distortion back into
       the model.
     - The cubic is fitted against the source EMF, from gain compression in
       short 900 MHz transistor transients through 50 ohm and Cin at each
       corner.
     - Model bench at every corner: the phasor fit against the EMF follows
       the transistors within 0.0021 dB over 3 to 5 levels, and the model's
       two-tone IIP3 lands within 0.25 dB of the fitted closed form
       (``signoff run``, each corner). The two-tone against the
       transistors is in doc/linearity.rst.
   * - E1
     - high
     - Extraction writes a MOSFET's diffusions in either order, so a lookup
       by drain, gate, source and body finds about half of M1's fingers and
       the M1 share reads half its value.
     - The measurement package matches drain and source as an unordered pair,
       and fails unless the devices found add up to the schematic's width of
       their class within 1%. The budget testbench turns each device found so
       that its class's drain net comes first.
     - tcltest netlist-swapped, netlist-checked and netlist-checked-missing: a
       netlist with two of four fingers written source first finds all four
       and 24 um, and one with a finger lost fails. m1_noise_share on the
       extracted netlist: 7.27% at tt and 12.3% at ss_hot, nominal
       (``signoff sim ... noise``), against 6.2% and 11.5% on the schematic.
   * - E2
     - high
     - Gate resistance is in no simulation. At one contacted end a finger M2
       alone adds about 0.4 to F at ss_hot.
     - Every finger of every wide device is contacted at both ends. The kit's
       generator contacts only one end below 0.26 um, so M1, M2 and M3 carry
       a poly strap with a contact on each open end, and M4 is generated at a
       wider pitch with both ends. The budget testbench adds each class's
       drawn gate resistance to ``.noise`` over the band (doc/noise_budget.rst,
       section 7).
     - Own row nf_gate, at most 4.5 dB at every corner and 10 samples: at
       ss_hot 4.29 dB nominal and 4.39 dB on the worst sample, against 4.06 and
       4.17 dB without the gates (``signoff sim ... budget --corner ss_hot
       --samples 10``). M2 reads 2.8 ohm. The layout scripts print every wide
       device's fingers and contacted ends.
   * - E3
     - high
     - Diffusion-length stress is in no simulation. An isolated finger against
       a shared one would move I2 by 40% and I3 by 60% in silicon.
     - M1 and M2 are strips of the same 0.48 um pitch with the same end
       dummies. Each reference in hf_bias, and each mirror inside it, sits in
       a strip of dummies that matches its partner's mean stress.
     - ``make stress`` (operating point at tt with the drawn sa, sb and sd):
       I2/I1 +1.7%, I3 +4.6%, the bleed +2.0%, M4 +0.2% and M5 +0.3% against
       the schematic, on the third drawing. The first two drawings missed
       by up to 13% and 31% (doc/layout.rst, section 5).
   * - E4
     - high
     - A cubic fitted against the EMF and read as A^2/(2 x 50 ohm) reads
       IIP3 6 dB high.
     - One routine turns an EMF amplitude into available power (EMF^2 over
       8 x 50 ohm), for the fit and every two-tone figure.
     - tcltest rf-available-slip, rf-iip3-emf-slip and sim-cubic-emf-slip
       hold the 6.02 dB apart, and sim-cubic-emf-iip3 and
       sim-cubic-emf-phasor give a known cubic behind 1 nF, fitted against the
       EMF in ngspice, within 0.001 dB of the closed form. sim-two-tone gives
       a two-tone through 50 ohm 0.03 dB under it. The model bench sets every
       tone and reads every intercept through available_dbm and its inverse.
   * - E5
     - high
     - rfout has 0.13 to 0.2 V of down-swing, so a cubic fitted over large
       port amplitudes is set by clipping.
     - The fit keeps to levels inside the output's swing and prints its
       residual, and the input compression point is stated at every corner.
     - Model testbench at every corner: 3 to 5 levels kept, top level
       -24.9 dBm at ss_cold and -20.5 dBm at ff_cold, fit residual under
       0.0021 dB. ``make twotone`` at -42 and -36 dBm a tone agrees within
       0.12 dB at every corner, and gives P1dB from -12.3 dBm (ff_cold) to
       -15.8 dBm (ss_cold), set by the output clipping (doc/linearity.rst).
       The budget testbench prints downswing_v, 0.206 V at tt and 0.159 V at
       ss_cold.

2 Review of the signed-off amplifier
====================================

The signed-off amplifier was reviewed once more, for the circuit with its
testbenches and for the drawn blocks, then the plan for the product around
it, and then the re-centred amplifier. The table below gives each finding of
those reviews that this revision covers, with the test or run that covers it
and what it gave. C1 to C6 and L1 to L3 are the reviews of the amplifier, P1
to P4 the review of the plan for the product. Runs named ``signoff sim`` are
single benches of signoff/haulfront.toml at one corner; "the whole run" is
``.ci/run`` in a fresh clone of revision e18366d. Both run the macro hf_lna
extracted whole from its GDS, with no estimated wire.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and result
   * - C1
     - high
     - rfin has no ESD device and no pad. 0.3 to 0.6 pF at rfin takes
       nf_gate at ss_hot past 4.5 dB and S11 at ff_cold toward -9 dB.
     - The kit's pw2nd and pd2nw diodes, 40 um2 and 44 um of edge each, at
       rfin ahead of Cin in hf_match, drawn with their own rings and in every
       row. The margin is re-centred for them (C4, C5, P2).
     - Model bench, AC run of the extracted diodes alone at 0 V: 77.4 fF at
       tt, with 31.5 fF of rfin's extracted wiring. Every row on the
       extracted macro with the diodes: nf 3.97 dB and nf_gate 4.26 dB at
       ss_hot, sample 5 (whole run). nf_margin (4.2 dB, stretch) is missed
       there and listed. ``make padsweep`` gave S11 and NF with 0, 150 and
       300 fF more at rfin on the four blocks of revision 5ca1903 (datasheet,
       section 5), and was not run again on the macro.
   * - C2
     - high
     - No decoupling and an ideal supply in every testbench.
     - hf_decap, about 103 pF of MOS capacitance behind 7.6 ohm (17 resistor
       units), drawn in the macro beside the vdd and vss pins and damped for
       the 2 nH loop of the vdd and vss bonds at every corner
       (doc/failures.rst, section 25). A package bench with a bond on every
       pin (P1, P4).
     - Own row supply_peak of the macro's configuration (the magnitude of Z at the die, 10 MHz
       to 10 GHz, highest value over the damping plateau, at most 1 dB):
       0.30 dB at tt, 0.41 dB at ss_hot, 0.38 dB at ss_cold, 0.32 dB at
       ff_cold and 0.28 dB at ff_hot (whole run, ``signoff run signoff/hf_lna.toml``). Package rows
       in the whole run, worst over the four corners: K 1.36 (ff_cold), S11
       -14.07 dB (ff_cold), gain 16.06 dB (ss_cold), NF 4.08 dB (ss_hot), all
       met. The stretch row package_supply reads -11.88 dB at worst (tt)
       against -20 dB, missed and listed in signoff/pending.
   * - C3
     - high
     - rfout sat 0.16 V above M5's VDSsat at ss_cold, and a -15 dBm blocker
       at 1.7 GHz desensed a -60 dBm tone by 2.3 dB there.
     - rfout's level is taken from a low-threshold diode (0.55 to 0.60 V),
       M3 has a low threshold and 0.6 pF at z, and M5 has 34 fingers of
       0.25 um (doc/failures.rst, sections 17 and 18).
     - Own row downswing (at least 0.3 V): 0.369 V at ss_hot, 0.420 V at tt,
       0.485 V at ss_cold, 0.487 V at ff_cold. Own row blocker_desense (at
       most 1 dB, blocker testbench): 0.50 dB at tt, 0.69 dB at ss_hot,
       0.94 dB at ss_cold, 0.36 dB at ff_cold (whole run).
       ``make crossings`` gave the down-swing at the nine crossings, 0.331 V
       at the least (sf_hot_low, doc/crossings.rst), on the four blocks of
       revision 5ca1903, and was not run again on the macro.
   * - C4
     - medium
     - Power follows the resistor as about 1/R squared, so a sheet 1.8% low
       at tt exceeds 25 mW.
     - The aim of 22.5 mW at tt is not reached, because the sink needs its
       current at tt for the blocker at ss_cold. The datasheet gives power at
       tt with both resistor corners.
     - power row: 24.40 mW at tt (startup bench, whole run), met.
       ``make crossings`` gave 20.42 mW at tt with high resistors and
       30.73 mW with low ones on the four blocks of revision 5ca1903
       (datasheet, section 8).
   * - C5
     - medium
     - nf_gate took the poly sheet and contact at their typical values at
       every corner.
     - The budget testbench reads the kit's gate poly sheet (sw_rp1 with its
       temperature coefficients) and poly contact (sw_rcp1) at the run's
       corner and temperature.
     - tcltest layout-poly-nominal, layout-poly-high-hot (58.633 ohm/sq and
       240.13 ohm at the high corner and 85 C, as computed by hand from the
       kit's cards), layout-poly-low-cold and layout-gate-corner. The budget
       bench prints 58.63 ohm/sq and 240.1 ohm at ss_hot, where M2's gate
       reads 4.4 ohm.
   * - C6
     - high
     - With the bleed as a second common-source device whose source sat on
       vdd, supply ripple turned into current at z: vdd to rfout read -5.5 dB
       at 900 MHz at tt.
     - The bleed's source moves onto its own rail, vddb, fed from vdd through
       24 resistor units (40 ohm) and held by about 135 pF of MOS capacitance
       to vss_in (hf_rail). One unit of the same resistor degenerates the
       bleed's reference in hf_bias, so the mirror ratio holds at DC. 100 pF
       was too little at ff_cold (doc/failures.rst, section 23).
     - Own row die_supply (ripple at the die's vdd pin, ideal grounds, at most
       -20 dB over the band): -27.33 dB at tt, -21.98 dB at ss_hot, -23.14 dB
       at ss_cold, -24.12 dB at ff_cold (whole run). NF, gain and the
       blocker row ran again in the same run: nf 3.97 dB and nf_gate 4.26 dB
       at ss_hot (sample 5), gain 16.36 dB at ss_cold, blocker desense
       0.94 dB at ss_cold, all met; m2_headroom 0.49 V at ss_hot. hf_rail's
       own row (vdd to vddb at 0.4 GHz with the bleed's current as load, at
       most -20 dB): -21.40 dB at ff_cold, the worst corner (whole run).
   * - L1
     - high
     - M3's drain reached vdd through six via2 cuts at 0.96 mA a cut.
     - Every supply and high-current path is sized for the kit's average
       limits at the highest current of the corners and crossings (ff,
       1.98 V, 85 C, low resistors). Each layout script prints its paths.
     - ``make density``, run before every sign-off: every ratio at most 0.80
       (doc/layout.rst). M3's strips are stacked to metal3 and its vdd run
       crosses to metal4 through 28 via3 cuts.
   * - L2
     - high
     - M2's vss rail and Mp's source straps ran over the kit's limits.
     - As L1.
     - As L1: M2's bands read 0.71 and Mp's source bar 0.71.
   * - L3
     - medium
     - Cin's bottom plates sat over substrate with no tap in the array.
     - A p-tap ring round the array with tap lines in every gap, tied to
       M1's source bar by its own wire. The plate orientation was chosen by
       runs of both.
     - Whole-amplifier runs with hf_match extracted in each orientation
       (doc/layout.rst): the flipped array costs 0.12 dB of S11 at ff_cold
       and saves at most 0.02 dB of NF, so the top plates stay on rfin.
   * - P1
     - high
     - A supply-to-output row at -20 dB could not be met with one vss bond:
       with damped decoupling the ripple current of the decoupling returned
       through the vss bond and read +5.9 to +6.7 dB.
     - The input stage returns on its own pins, vss_in, two of them beside
       rfin, each with its own bond (doc/failures.rst, section 22): the
       source's ground, the lower ESD diode, Cin's tap ring, M1, M2 and the
       rail capacitor. The decoupling, the output stage and the bias return
       on vss. The input side is its own substrate region (section 27 of the
       same document). The die's supply rejection is its own row (C6), and
       the package figure a stretch row.
     - Whole run: die_supply met at every corner (C6). package_supply reads
       -11.88 to -12.10 dB over the four corners, missed (stretch) and listed
       in signoff/pending with its cause, the ripple on vss_in's two bonds.
       LVS of the macro (``signoff run signoff/hf_lna.toml``) keeps vss and
       vss_in apart.
   * - P2
     - high
     - The diodes and the new device took S11 at ff_cold from -11.3 to
       -9.3 dB on the schematic.
     - The device's coupling capacitor has its bottom plate on the gate,
       its gate capacitance is about 0.15 pF at tt (0.25 pF seen at x with
       its overlap to z), and it is 120 rather than 240 um wide
       (doc/failures.rst, section 16). 0.6 pF at z lowers the Miller
       capacitance at x.
     - s11 row: -10.47 dB at ff_cold, the worst corner (whole run, ac).
       Own stretch row s11_margin (at most -10 dB) is met at every corner.
   * - P3
     - medium
     - A tone followed through 3 us after en rises is about 300,000 steps, and
       the en fault would rerun it at every corner.
     - Turn-on is taken with steps of up to 5 ns on the bias currents, every
       bias line and the z and rfout levels, then a 40 ns tone window at 3 us
       against a copy started from the operating point. The en fault
       (en_crossed) is aimed at the off bench of the macro's configuration.
     - Each new bench timed once at every corner in the whole run, with 8 runs
       at once on 8 cores, from the writing of its deck to its post log:
       package 15 to 16 s, off 5 to 6 s, turnon 451 to 461 s, startup with
       en after the supply 43 to 53 s. turnon 0.96 us at tt and 1.23 us at
       ss_cold; turnon_gain at most 8e-7 dB. en_crossed caught by
       off_current: 88.0 uA at tt. The whole of ``.ci/run`` took 40 min 14 s (README).
   * - P4
     - high
     - With 1 nH on rfin, vdd and vss and a 150 fF pad, K fell to 0.32 at
       3 GHz at ff_cold: the amplifier was potentially unstable in a package.
     - Every ground pin on its own bond, vss_in on two (P1), and the damped
       decoupling (C2). One vss_in bond put M1's and M2's current into its
       inductance and raised NF at 900 MHz to 3.72 dB at tt, and two bonds
       gave K of 1.8 (doc/failures.rst, section 22).
     - Own row package_stability (K above 1 from 10 MHz to 10 GHz, package
       bench, nominal): 1.77 at tt, 1.81 at ss_hot, 1.84 at ss_cold, 1.36 at
       ff_cold (whole run).

3 Review of the plan for the receive mixer pair
===============================================

The plan for the quadrature passive mixer pair, its LO divider, its phase
generator and its control logic was reviewed before any of it was built. Its
findings, M1 to M5, bear on blocks that do not exist yet, so no test or run
covers them in this revision. The mixer pair stands in signoff/pending, and
the table below gives the test or run that each finding will take.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run, and result
   * - M1
     - high
     - With a 3.3 kohm baseband load no series resistor met gain, blocker
       and NF together at the slow corners.
     - The next stage is taken as high-impedance (20 kohm and 1 pF), C_BB
       near 4 pF, and the budget counts path loading, the baseband pole and
       the edge loss.
     - Not run. The series resistor is to be swept over 100, 150 and 200 ohm
       on the drawn amplifier before it is fixed.
   * - M2
     - high
     - A chain run with the clock running from the supply ramp costs about
       270,000 steps, which puts the rows at 1.5 to 2 hours of CI.
     - The clock stays stopped through the ramp and the amplifier's start,
       and runs about 50 ns before a 100 ns window.
     - Not run. Each chain testbench is to be timed at tt and ss_cold.
   * - M3
     - medium
     - The held baseband voltages put a staircase back on the mixer's input,
       so its input resistance is Rtot / (1 - 0.81 L), too low for the
       mixer_zin row with a 3.3 kohm load.
     - The high-impedance baseband of M1.
     - Not run. mixer_zin at tt and ss_cold, and the amplifier's ac testbench
       once with the measured admittance as its load.
   * - M4
     - medium
     - A latch output one inverter later than its complement makes adjacent
       pulses overlap, 25 +/- 3.3 % duty at 2.2 GHz.
     - Both inputs of every gate at the same logic depth, a skew budget of
       10 ps at ss_cold and 2.2 GHz.
     - Not run. lo_range at ss_cold and 2.2 GHz, each phase's duty and the
       overlap of adjacent switches.
   * - M5
     - medium
     - The control logic had no reset, so its outputs start unknown and a
       wait counter can power up near its end.
     - A rstn pin, asserted asynchronously and released on refclk, and
       unused state codes return to reset.
     - Not run. An Icarus reset test from every forced initial state.
