# peak-null

peak-null is a 2 to 6 GHz low-noise amplifier for the receive path of a multi-band radio, on IHP SG13G2
with sg13_lv devices and one 1.08 to 1.32 V supply. The input is a common-gate stage whose gm is
boosted by a capacitor from the inverting output of a common-source cancelling stage, so a 50-ohm match
holds at a fraction of the usual current. The cancelling stage senses the input through a decoupling
capacitor, and a summing stage adds the two paths with equal weights, which cancels the common-gate
device's channel noise when A Rs = RL1. A 3-bit code on the cancelling stage's bias current restores
that balance over process and temperature, and a MODE pin selects high gain (HG) or low power (LP).

```
  RFIN --+-- x ----------------- M1 source      (lna_cg)
         |                       M1 gate g1 <---- Cb ----+
         |                       M1 drain d1 ------------|----> M3a follower   (lna_sum)
         |                                               |
         +-- Cd -- g2 -- M2 (20 units), drain d2 --------+----> M3b via C3
         |          ^    RL2 + Msw, peaking at ld2 (lna_cs)            |
         Ls         | itrim into M2r                                  sum --> M5, RD, RF --> Cout --> RFOUT
         |          |                                                        (lna_buf, peaking at ld5)
        VSS       lna_trim (CODE[2:0]) <-- vbpt -- lna_bias (mirrors, MODE) <-- IREF
```

## Results

Each figure is the worst over the five corners of the specification (tt; ss_hot and ss_cold at
1.08 V; ff_cold and ff_hot at 1.32 V; -20 and 85 C), with 30 fixed-seed mismatch samples at tt for
nf_hg_mismatch, from `signoff run signoff/peak_null.toml` on the schematic. The table is typed out by
`python3 -m peaknull.results build/signoff/peak_null/report.json` from that run's report. Rows from
cx_max down to pins_open_code are the project's own; the stretch rows gate nothing. The core is not
drawn yet, so no figure is extracted, and the model is not built.

| row | worst figure | limit | at | source | verdict |
|---|---|---|---|---|---|
| s21_hg | 12.98 dB | at least 12 | ss_hot | schematic | met |
| nf_hg | 4.701 dB | at most 5 | ff_hot | schematic | met |
| nf_hg_mismatch | 3.903 dB | at most 5 | tt sample 4 | schematic | met |
| s11_hg | -13.05 dB | at most -8 | ss_cold | schematic | met |
| k_hg | 15.64 | at least 1 | ff_cold | schematic | met |
| delta_hg | 0.5328 | at most 1 | ss_hot | schematic | met |
| s21_lp | 3.95 dB | at least 8 | ss_hot | schematic | unmet |
| nf_lp | 6.41 dB | at most 6.5 | ss_hot | schematic | met |
| s11_lp | -13.51 dB | at most -8 | ss_cold | schematic | met |
| k_lp | 26.24 | at least 1 | ff_cold | schematic | met |
| delta_lp | 0.6188 | at most 1 | ss_hot | schematic | met |
| power_hg | 12.78 mW | at most 14 | tt | schematic | met |
| power_lp | 6.67 mW | at most 7 | tt | schematic | met |
| function_tt | 15.69 dB | at least 12 | tt | schematic | met |
| function | 14.37 dB | at least 12 | ss_hot | schematic | met |
| quiet | 0.000288 mV | at most 1 | ss_cold | schematic | met |
| model_nf | not measured |  |  |  | unmet |
| cx_max | 0.2226 pF | at most 0.45 | ff_hot | schematic | met |
| gx_min | 18.31 mS | at least 18 | ss_hot | schematic | met |
| replica_m2 | 0.01316 V | at most 0.1 | tt | schematic | met |
| replica_m1 | 0.02624 V | at most 0.1 | tt | schematic | met |
| replica_m5 | 0.003152 V | at most 0.1 | tt | schematic | met |
| code_pulls | 1.917 uA | at most 5 | ff_cold | schematic | met |
| sum_margin | 0.08707 V | at least 0.15 | ss_cold | schematic | unmet |
| trim_law | 0.1875 units | at most 1 | ss_cold | schematic | met |
| trim_monotonic | 1 | at least 1 | tt | schematic | met |
| pins_open_mode | 1 | at least 1 | tt | schematic | met |
| pins_open_code | 4 | at least 4, at most 4 | tt | schematic | met |
| iip3 (stretch) | -13.16 dBm | at least -8 | tt | schematic | unmet |
| nf_4g (stretch) | 3.435 dB | at most 4 | tt | schematic | met |

The noise figure is quoted after trim (at the picked code) and before it (code 4), worst over 2 to
6 GHz, from the same run (benches hg and lp):

| corner | HG code | HG rho | HG NF after / before trim | LP code | LP rho | LP NF after / before trim |
|---|---|---|---|---|---|---|
| tt | 2 | 0.65 | 3.82 / 3.66 dB | 7 | 0.46 | 5.28 / 5.54 dB |
| ss_hot | 7 | 0.56 | 4.31 / 4.46 dB | 7 | 0.39 | 6.41 / 6.70 dB |
| ss_cold | 7 | 0.60 | 3.02 / 3.16 dB | 7 | 0.41 | 4.78 / 5.04 dB |
| ff_cold | 0 | 0.74 | 3.41 / 3.09 dB | 2 | 0.51 | 4.77 / 4.58 dB |
| ff_hot | 0 | 0.70 | 4.70 / 4.32 dB | 7 | 0.52 | 5.77 / 6.02 dB |

The pick takes the code whose cancellation residue at 4 GHz is nearest zero. The residue is set
mostly by the phase of rho, which the code does not move, so at the fast corners the pick lowers M2's
current and the noise figure rises (doc/failures.md).

![S21, S11 and noise figure at tt](doc/sparameters_tt.png)

S21, S11 and noise figure at tt on the schematic, at the code picked in each mode, from the hg and lp
benches of `signoff run signoff/peak_null.toml`. The plot is drawn by `make plots`
(`python3 -m peaknull.plots build/signoff/peak_null/spec/hg/tt build/signoff/peak_null/spec/lp/tt`).
The dotted lines are the limits.

## Ports

| port | direction | function |
|---|---|---|
| RFIN | in | 50-ohm RF input, at VSS for DC through Ls |
| RFOUT | out | 50-ohm RF output, AC-coupled |
| VDD, VSS | supply | 1.08 to 1.32 V, 1.20 V typical |
| IREF | in | 50 uA sunk by the IP; the source is fed from VDD, so its power counts |
| MODE | in | 1 for HG, 0 for LP; weak pull to HG when open |
| CODE2, CODE1, CODE0 | in | trim code, CODE2 the MSB; weak pulls to 4 (100) when open |

## Files

| path | contents |
|---|---|
| `cells/*.sch` | the six leaf cells as xschem schematics |
| `top/peak_null.spice` | the top level, hand-written, with the lumped inductors |
| `benches/` | ngspice decks (tran, iip3, trim, pins_open) and the block benches |
| `peaknull/` | measurement code: noise figure, k and delta, worst over band, code pick, IIP3, the hg and lp benches and the budget |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | budget, design review, design failures, the plot of the main curves |

## Not built yet

These parts come later, and each stands in `signoff/pending` until it is built.

- The core layout, `lna_core`. The input, cancelling and summing stages with Cb, Cd and the trim
  switches are drawn and wired as one layout, so that the wires for `x`, d1, d2 and itrim exist. DRC,
  LVS and extraction run on that layout whole, and hg, lp and the model simulate its extracted netlist.
- The model. It picks the trim code at each corner and mode from block simulations, and hg and lp
  (their mismatch samples too) are then judged at the model's code, with the transistor search's code
  printed beside it as a check. Until then hg and lp use the transistor search.
- The trim fault (an MSB of 4 units) and the layout fault (the substrate tie beside M2 left out), our
  own LU.b and wide-metal spacing script, the crossings run and the datasheet.

## Running

The main job runs every bench at tt on the schematic and prints its figures and rows:

    make tt

The tests, which `.ci/run` calls:

    make test

`make signoff` runs the whole sign-off on every configuration in `signoff/`, `make corners` runs every
bench (the block benches too) at each of the five corners without mismatch, and `make budget` types
out `doc/budget.md`.

The project needs the `signoff` command, the project's sign-off tool, with ngspice 45, xschem and the
IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

The IP has no clocked logic and no RTL, so the logic parts of the check (a self-checking bench, an
Icarus reset test, the OpenROAD flow and a logic fault) do not apply. Every Python package that the
project imports (numpy, scipy, scikit-rf, pytest, matplotlib) was available.
