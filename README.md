# haulfront

haulfront is a wideband noise-cancelling low-noise amplifier on SKY130 for the
receive path of a sub-GHz transceiver. It presents a 50 ohm antenna port from
0.4 to 1.0 GHz and drives a quadrature passive mixer pair with a single-ended
voltage. It runs from 1.62 to 1.98 V and from -40 to 85 C.

## 1 Design

A shunt-feedback stage (M1 with Rf) sets the input match. M1's channel noise
appears with the same sign at the input node x and the feedback node y, while
the signal appears with opposite signs. Two common-source devices sense x, M2
and a pfet from vdd whose gate follows x through its own coupling capacitor,
and a source follower M3 senses y. All three drive node z, so M1's noise
cancels at z while the signal paths add. An output follower M4 buffers z into
the mixer load (0.5 pF in parallel with 1 kohm), and a constant-gm beta
multiplier biases every stage through its own filtered line. rfout's DC level
is set by a low-threshold diode in the bias block, which leaves the output
0.3 V of down-swing for a blocker at every corner. A pair of the kit's ESD
diodes at rfin, ahead of Cin, clamps the antenna port to the rails.

```
                 +------------------------ hf_bias ------------------------+
                 |  vbp                 vbb                 vb4, vbn        |
                 +---+-------------------+----------------------+-----------+
                     |                   |                      |
  rfin --Cin-- x --> hf_match --y------> hf_cancel --z--------> hf_outbuf --> rfout
    |            |                       ^                                   |
  ESD pair       +---------- x ----------+                         0.5 pF || 1 kohm
```

Each block is one hand-written SPICE subcircuit in ip/, and is drawn by one
Magic Tcl script in layout/ from the kit's device generators. ip/hf_lna.spice
joins the blocks with estimated loads for the wires between them, taken from
the floorplan in doc/layout.rst. The top level has the ports below.

| Port  | Direction | Description                                      |
|-------|-----------|--------------------------------------------------|
| rfin  | input     | 50 ohm antenna port, DC-blocked on chip by Cin, with ESD diodes to vdd and vss |
| rfout | output    | single-ended voltage to the mixer switches       |
| vdd   | supply    | 1.62 to 1.98 V                                   |
| vss   | ground    | substrate and return                             |

## 2 Results

The table below is spec/table.md of `signoff run signoff/haulfront.toml`,
from the run of `.ci/run` in a fresh clone of revision 5ca1903, whose
circuit, model and testbenches are those of this revision. Every transistor
figure comes from the extracted layout of all four blocks (capacitance only),
with the ESD pair at rfin and the estimated wires between the blocks, at the
corners tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and
ff_cold (1.98 V, -40 C), and NF with 10 mismatch samples a corner. The model
rows run the Verilog-A model, fitted at the same corner on the same netlists.

| Row                                                   | Limit            | Worst     | Where            | Status             |
|-------------------------------------------------------|------------------|-----------|------------------|--------------------|
| Tone gain after start-up, typical (function_tt)       | at least 11 dB   | 17.41 dB  | tt               | met                |
| Tone gain after start-up (function)                   | at least 11 dB   | 16.36 dB  | ss_cold          | met                |
| Voltage gain at 900 MHz (gain)                        | at least 11 dB   | 16.38 dB  | ss_cold          | met                |
| Gain at 900 MHz, typical target (gain_target)         | at least 13 dB   | 17.43 dB  | tt               | met, stretch       |
| Worst S11, 0.4 to 1.0 GHz (s11)                       | at most -9 dB    | -10.49 dB | ff_cold          | met                |
| Least Rollett K, 10 MHz to 10 GHz (stability)         | at least 1       | 20.75     | ff_cold          | met                |
| Output peak-to-peak with no input (quiet)             | at most 5 mV     | 0.32 mV   | ss_hot           | met                |
| Worst NF, 0.4 to 1.0 GHz, 10 seeds a corner (nf)      | at most 4.5 dB   | 4.06 dB   | ss_hot, sample 1 | met                |
| M1 share of output noise at 900 MHz                   | at most 25 %     | 14.2 %    | ss_hot           | met                |
| NF at 900 MHz, typical (nf_stretch)                   | at most 3 dB     | 2.95 dB   | tt               | met, stretch       |
| Noise budget against .noise (noise_budget)            | at most 0.5 dB   | 0.25 dB   | tt               | met                |
| Bias start-up ratio, 10 us and 1 ms ramps             | 0.95 to 1.05     | 0.999996  | ss_cold, 1 ms    | met                |
| Supply power, typical (power)                         | at most 25 mW    | 24.41 mW  | tt               | met                |
| Model gain against transistors (model_gain)           | at most 1 dB     | 0.31 dB   | ff_cold          | met                |
| Two-tone IIP3, model (iip3)                           | at least -10 dBm | -2.08 dBm | ss_cold          | met                |
| Two-tone IIP3, model (iip3_stretch)                   | at least -5 dBm  | -2.08 dBm | ss_cold          | met, stretch       |
| M2 headroom, own row (m2_headroom)                    | at least 0.2 V   | 0.49 V    | ss_hot           | met                |
| NF with drawn gate resistance, own row (nf_gate)      | at most 4.5 dB   | 4.35 dB   | ss_hot, sample 1 | met                |
| rfout down-swing over M5's VDSsat, own row (downswing)| at least 0.3 V   | 0.37 V    | ss_hot           | met                |
| Desense under a -15 dBm blocker at 1.7 GHz, own row (blocker_desense) | at most 1 dB | 0.93 dB | ss_cold | met          |
| S11 margin, own row (s11_margin)                      | at most -10 dB   | -10.49 dB | ff_cold          | met, stretch       |
| NF with gate resistance, margin, own row (nf_margin)  | at most 4.2 dB   | 4.35 dB   | ss_hot, sample 1 | missed, stretch    |

`signoff run signoff/haulfront.toml` ends in SIGNOFF PASS. One stretch row
is missed and gates nothing: NF with the drawn gate resistances reads
4.35 dB at ss_hot on the worst seed against the 4.2 dB margin target, and it
is listed in signoff/pending. Supply power reaches 29.3 mW at ff_cold
(1.98 V) in the same run, and 24.41 mW at tt is above the 22.5 mW aimed at
(signoff/pending). The ESD pair loads rfin with 77 fF at tt (90.8 fF at
ss_hot) from an AC run of the extracted diodes. No ESD test was run and no
protection class is claimed.

Each drawn block has its own configuration, which runs DRC in the kit's KLayout
deck and in Magic's rules, LVS in netgen, extraction and one row on the block
alone. All four ended in SIGNOFF PASS in the same run, as given below, and
`make density` (run before sign-off) put every supply path of every block at
most 0.80 of the kit's average current limit at the highest current of the
corners and crossings.

| Block     | Size, um      | Row                                               | Worst              |
|-----------|---------------|---------------------------------------------------|--------------------|
| hf_match  | 190.9 x 135.9 | S11 of the stage alone, at most -10 dB            | -10.71 dB, ff_cold |
| hf_cancel | 96.0 x 75.9   | I3/I2 from 0.55 to 0.80                           | 0.628 to 0.712     |
| hf_outbuf | 104.0 x 54.0  | gain from z to rfout at 900 MHz, at least -1.5 dB | -1.21 dB, tt       |
| hf_bias   | 189.1 x 54.9  | start-up injector current, at most 1 uA           | 7.0e-4 uA, ff_cold |

Four planted faults were caught in that run. Three are circuit slips: Cc3 on
x (fails the gain row at every corner, 7.86 dB at ss_cold) and the start-up
injector's gate on vdd (fails the startup row), both made in the schematic
and the drawing alike, and M5's sink line wired to the bleed's line at the
top level, which starves the output follower and fails the model's IIP3 row
(-11.08 dBm at ss_cold). The fourth is a layout slip (M3's deep n-well
pocket left out, which fails LVS of hf_cancel). The whole of `.ci/run` took
13 min 42 s on 8 cores.

The datasheet, doc/datasheet.rst, gives every row with its corner figures,
the antenna port and its pad sweep, power over the resistor corners, the
curves, the layout and the model with its parameters at each corner.
Everything that is not met or not built yet is listed in signoff/pending,
which the test command prints. The noise budget and the gate resistance are
written in doc/noise_budget.rst, the linearity against the model in
doc/linearity.rst, the layout and its current densities in doc/layout.rst,
the bias generator in doc/hf_bias.rst, the review of the plan in
doc/design_review.rst, each design failure in doc/failures.rst and the runs
at the crossings of the ranges in doc/crossings.rst.

## 3 Use

Two commands do all the set-up on a fresh machine, from the project's root.
The others are run outside CI and record their results.

| Command          | What it does                                                                 |
|------------------|------------------------------------------------------------------------------|
| `make`           | installs the packages, draws the four blocks, then runs `signoff run` on every configuration in signoff/ |
| `make test`      | installs the packages, runs the tcltest suite, prints signoff/pending, then draws the blocks and runs `signoff run` on every configuration |
| `make layout`    | runs the Magic scripts of layout/ into build/gds/, with their logs in build/layout/ |
| `make density`   | tables the current density of every drawn supply path against the kit's limits into build/density.txt, and fails on a ratio above 1 (run by `make` and `make test` before sign-off) |
| `make padsweep`  | runs S11 and NF at tt and ss_hot with 0, 150 and 300 fF more at rfin, results in build/padsweep.txt |
| `make crossings` | runs the benches once at nine crossings of the ranges, results in build/crossings.txt |
| `make stress`    | runs the operating point with the drawn diffusion lengths, results in build/stress.txt |
| `make pictures`  | draws doc/figures/BLOCK_layout.png from each GDS                              |
| `make model`     | compiles model/hf_lna.va with OpenVAF into build/hf_lna.osdi                  |
| `make twotone`   | runs the transistors' two-tone and compression at every corner, results in build/twotone.txt |
| `make datasheet` | draws the datasheet's curves into doc/figures/ from the last sign-off run     |

The project needs the machine's `signoff` command, ngspice 45, Magic, netgen
and KLayout (which `signoff` runs for DRC, LVS and extraction), OpenVAF, tclsh
8.6 with tcllib, gnuplot (installed from Debian by scripts/setup.sh), and the
sky130A PDK under $PDK_ROOT. `make density`, its tests and `make pictures`
need KLayout's Python module ($PYTHON_EXE), which scripts/setup.sh checks.
`signoff` is the project's sign-off. The last
line of its run gives the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending.
While designing, one bench runs at one corner with
`signoff sim signoff/haulfront.toml BENCH --corner tt`.

## 4 Files

The folders are laid out as below.

| Folder   | Contents                                                     |
|----------|--------------------------------------------------------------|
| ip/      | hf_lna.spice and one file a block                            |
| model/   | hf_lna.va, the Verilog-A model                               |
| layout/  | one Magic Tcl script a block, and shared drawing helpers in include/ |
| benches/ | ngspice decks with their Tcl post scripts, the budget command bench, and one bench a block |
| meas/    | the Tcl measurement package hfmeas                           |
| signoff/ | haulfront.toml, the copied limits, one configuration a drawn block, the block corners in include/, and the pending list |
| tests/   | tcltest files, cases/ and faults/                            |
| doc/     | the datasheet, design documents, and the curves and layout pictures in figures/ |
| scripts/ | setup.sh, which installs the packages, crossings.sh, padsweep.sh, twotone.sh, stress.tcl, density.py, layout_png.py and datasheet.tcl |
