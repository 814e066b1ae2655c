# haulfront

haulfront is a wideband noise-cancelling low-noise amplifier on SKY130 for the
receive path of a sub-GHz transceiver. It presents a 50 ohm antenna port from
0.4 to 1.0 GHz and drives a quadrature passive mixer pair with a single-ended
voltage. It runs from 1.62 to 1.98 V and from -40 to 85 C.

## 1 Design

A shunt-feedback stage (M1 with Rf) sets the input match. M1's channel noise
appears with the same sign at the input node x and the feedback node y, while
the signal appears with opposite signs. A common-source device M2 senses x and
a source follower M3 senses y, and both drive node z, so M1's noise cancels at
z while the two signal paths add. An output follower M4 buffers z into the
mixer load (0.5 pF in parallel with 1 kohm), and a constant-gm beta multiplier
biases every stage through its own filtered line.

```
                 +------------------------ hf_bias ------------------------+
                 |  vbp                 vbb                 vb4, vbn        |
                 +---+-------------------+----------------------+-----------+
                     |                   |                      |
  rfin --Cin-- x --> hf_match --y------> hf_cancel --z--------> hf_outbuf --> rfout
                 |                       ^                                   |
                 +---------- x ----------+                         0.5 pF || 1 kohm
```

Each block is one hand-written SPICE subcircuit in ip/, and ip/hf_lna.spice
joins them with estimated wire loads. The top level has the ports below.

| Port  | Direction | Description                                      |
|-------|-----------|--------------------------------------------------|
| rfin  | input     | 50 ohm antenna port, DC-blocked on chip by Cin   |
| rfout | output    | single-ended voltage to the mixer switches       |
| vdd   | supply    | 1.62 to 1.98 V                                   |
| vss   | ground    | substrate and return                             |

## 2 Results

The table below is spec/table.md of `signoff run signoff/haulfront.toml`
on this revision. Every figure comes from the schematic, with junction areas
and estimated wire loads, at the corners tt (1.8 V, 27 C), ss_hot (1.62 V,
85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). No block is drawn
yet, so no figure comes from an extracted layout, and the model rows are not
measured because the Verilog-A model does not exist yet.

| Row                                               | Limit            | Worst     | Where            | Status             |
|---------------------------------------------------|------------------|-----------|------------------|--------------------|
| Tone gain after start-up, typical (function_tt)   | at least 11 dB   | 17.92 dB  | tt               | met                |
| Tone gain after start-up (function)               | at least 11 dB   | 16.97 dB  | ss_cold          | met                |
| Voltage gain at 900 MHz (gain)                    | at least 11 dB   | 17.07 dB  | ss_cold          | met                |
| Gain at 900 MHz, typical target (gain_target)     | at least 13 dB   | 17.94 dB  | tt               | met, stretch       |
| Worst S11, 0.4 to 1.0 GHz (s11)                   | at most -9 dB    | -11.52 dB | ff_cold          | met                |
| Least Rollett K, 10 MHz to 10 GHz (stability)     | at least 1       | 16.9      | ff_cold          | met                |
| Output peak-to-peak with no input (quiet)         | at most 5 mV     | 1.16 mV   | ss_cold          | met                |
| Worst NF, 0.4 to 1.0 GHz, 10 seeds a corner (nf)  | at most 4.5 dB   | 4.10 dB   | ss_hot, sample 1 | met                |
| M1 share of output noise at 900 MHz               | at most 25 %     | 11.5 %    | ss_hot           | met                |
| NF at 900 MHz, typical (nf_stretch)               | at most 3 dB     | 2.99997 dB | tt              | met, stretch       |
| Noise budget against .noise (noise_budget)        | at most 0.5 dB   | 0.10 dB   | tt               | met                |
| Bias start-up ratio, 10 us and 1 ms ramps         | 0.95 to 1.05     | 0.99999   | ff_cold, 1 ms    | met                |
| Supply power, typical (power)                     | at most 25 mW    | 24.1 mW   | tt               | met                |
| M2 headroom, own row (m2_headroom)                | at least 0.2 V   | 0.36 V    | ss_hot           | met                |
| Model gain against transistors (model_gain)       | at most 1 dB     |           |                  | not measured       |
| Two-tone IIP3, model (iip3)                       | at least -10 dBm |           |                  | not measured       |

Supply power reaches 29.3 mW at ff_cold (1.98 V), from the startup bench of
the same run. The specification bounds power at the typical corner only.

Everything that is not met or not built yet is listed in signoff/pending,
which the test command prints. The noise budget is written in
doc/noise_budget.rst, the bias generator in doc/hf_bias.rst, the review of the
plan in doc/design_review.rst, each design failure in doc/failures.rst and the
runs at the crossings of the ranges in doc/crossings.rst.

## 3 Use

Two commands do all the set-up on a fresh machine, from the project's root:

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make`      | installs the packages, then runs `signoff run` on every configuration in signoff/ |
| `make test` | installs the packages, runs the tcltest suite, prints signoff/pending, then runs `signoff run` on every configuration |
| `make crossings` | outside CI: runs the benches once at nine crossings of the ranges, results in build/crossings.txt |

The project needs the machine's `signoff` command, ngspice 45, tclsh 8.6 with
tcllib, and the sky130A PDK under $PDK_ROOT. `signoff` is the project's
sign-off. The last line of its run gives the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending. While designing, one bench runs at one corner with
`signoff sim signoff/haulfront.toml BENCH --corner tt`.

## 4 Files

The folders are laid out as below.

| Folder   | Contents                                                     |
|----------|--------------------------------------------------------------|
| ip/      | hf_lna.spice and one file a block                            |
| benches/ | ngspice decks with their Tcl post scripts, and the budget command bench |
| meas/    | the Tcl measurement package hfmeas                           |
| signoff/ | haulfront.toml, the copied limits and the pending list       |
| tests/   | tcltest files, cases/ and faults/                            |
| doc/     | design documents                                             |
| scripts/ | setup.sh, which installs the packages, and crossings.sh      |
