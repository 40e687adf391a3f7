# peak-null

peak-null is a 2 to 6 GHz low-noise amplifier for the receive path of a multi-band radio, on IHP SG13G2
with sg13_lv devices and one 1.08 to 1.32 V supply. The input is a common-gate stage whose gm is
boosted by a capacitor from the inverting output of a common-source cancelling stage, so a 50-ohm match
holds at a fraction of the usual current. The cancelling stage senses the input through a decoupling
capacitor, and a summing stage adds the two paths: a source follower AC-coupled from the common-gate
drain, stacked on a common-source device AC-coupled from the cancelling drain. The common-gate device's
channel noise cancels when A Rs = RL1. A 3-bit code on the cancelling stage's bias current holds that
balance over process and temperature, and a MODE pin selects high gain (HG) or low power (LP). The
buffer drives 50 ohm from a drain fed by a lumped choke.

```
  RFIN --+-- x ----------------- M1 source                           (lna_cg)
         |                       M1 gate g1 <---- Cb ---------+
         |                       M1 drain d1, RL1a + RL1b/Msw1, peaked at ld1 --> C3a --> M3a (gate at VDD)
         |                                                    |
         +-- Cd -- g2 -- M2 (20 units), drain d2 -------------+--> C3 --> M3b     (lna_sum)
         |          ^    RL2 + Msw, peaked at ld2 (lna_cs)                 |
         Ls         | vb2 (servo on M2r and its replica load d2r)          sum --> C5 --> M5, RF --> Cout --> RFOUT
         |          |                                                              (lna_buf, choke at ld5)
        VSS       lna_bias (replicas, servo, MODE) <-- itrim -- lna_trim (CODE[2:0]) <-- vbpt
                      ^ IREF
```

## Results

Each figure is the worst over the five corners of the specification (tt; ss_hot and ss_cold at
1.08 V; ff_cold and ff_hot at 1.32 V; -20 and 85 C), with 30 fixed-seed mismatch samples at tt for
nf_hg_mismatch, from `signoff run signoff/peak_null.toml` on the schematic. The table is typed out by
`build/venv/bin/python -m peaknull.results build/signoff/peak_null/report.json` from that run's report.
Rows from cx_max down to pins_open_code are the project's own; the stretch rows gate nothing. The core
is not drawn yet, so no figure is extracted, and the model is not built. The unmet rows stand in
`signoff/pending` with their attempts.

| row | worst figure | limit | at | source | verdict |
|---|---|---|---|---|---|
| s21_hg | 13.66 dB | at least 12 | ss_hot | schematic | met |
| nf_hg | 4.724 dB | at most 5 | ff_hot | schematic | met |
| nf_hg_mismatch | 4.053 dB | at most 5 | tt sample 8 | schematic | met |
| s11_hg | -10.22 dB | at most -8 | ff_cold | schematic | met |
| k_hg | 7.813 | at least 1 | ff_cold | schematic | met |
| delta_hg | 0.6165 | at most 1 | ss_hot | schematic | met |
| s21_lp | 8.664 dB | at least 8 | ss_hot | schematic | met |
| nf_lp | 5.997 dB | at most 6.5 | ss_hot | schematic | met |
| s11_lp | -12.29 dB | at most -8 | ss_cold | schematic | met |
| k_lp | 12.48 | at least 1 | ff_cold | schematic | met |
| delta_lp | 0.69 | at most 1 | ss_hot | schematic | met |
| power_hg | 12.72 mW | at most 14 | tt | schematic | met |
| power_lp | 6.912 mW | at most 7 | tt | schematic | met |
| function_tt | 17.41 dB | at least 12 | tt | schematic | met |
| function | 15.75 dB | at least 12 | ss_hot | schematic | met |
| quiet | 1.861e-05 mV | at most 1 | ss_hot | schematic | met |
| model_nf | not measured |  |  |  | unmet |
| cx_max | 0.1843 pF | at most 0.45 | ff_hot | schematic | met |
| gx_min | 12.33 mS | at least 18 | ss_hot | schematic | unmet |
| balance_hg | 0.2887 | at most 0.1 | ss_hot | schematic | unmet |
| replica_m1 | 0.04737 V | at most 0.1 | ff_hot | schematic | met |
| replica_m2 | 0.06079 V | at most 0.1 | ff_cold | schematic | met |
| replica_m3b | 0.01291 V | at most 0.1 | ff_hot | schematic | met |
| replica_m5 | 0.05001 V | at most 0.1 | ss_hot | schematic | met |
| trim_ratio_hg | 1.589 | at least 1.5833, at most 1.75 | ff_hot | schematic | met |
| trim_ratio_lp | 1.561 | at least 1.5833, at most 1.75 | ff_hot | schematic | unmet |
| bias_margin | 0.05471 V | at least 0.05 | ff_hot | schematic | met |
| code_pulls | 1.917 uA | at most 5 | ff_cold | schematic | met |
| sum_margin | 0.159 V | at least 0.15 | ss_cold | schematic | met |
| trim_law | 0.1612 units | at most 1 | ff_hot | schematic | met |
| trim_monotonic | 1 | at least 1 | tt | schematic | met |
| pins_open_mode | 1 | at least 1 | tt | schematic | met |
| pins_open_code | 4 | at least 4, at most 4 | tt | schematic | met |
| iip3 (stretch) | -10.23 dBm | at least -8 | tt | schematic | unmet |
| nf_4g (stretch) | 3.305 dB | at most 4 | tt | schematic | met |

The noise figure is quoted after trim (at the picked code) and before it (code 4), worst over 2 to
6 GHz, from the same run (benches hg and lp). The pick takes the code whose |rho| at 4 GHz is nearest
1, the balance gm2 RL2 = (1+A) gm1 RL1 in magnitude; rho's phase, which no code moves, is printed
beside it.

| corner | HG code | HG rho | HG NF after / before trim | LP code | LP rho | LP NF after / before trim |
|---|---|---|---|---|---|---|
| tt | 7 | 0.88 at -64 deg | 3.91 / 4.14 dB | 7 | 0.48 at -43 deg | 5.06 / 5.40 dB |
| ss_hot | 7 | 0.71 at -60 deg | 4.61 / 4.80 dB | 7 | 0.44 at -42 deg | 6.00 / 6.38 dB |
| ss_cold | 7 | 0.79 at -63 deg | 3.28 / 3.45 dB | 7 | 0.47 at -43 deg | 4.33 / 4.66 dB |
| ff_cold | 4 | 1.01 at -67 deg | 3.59 / 3.59 dB | 7 | 0.54 at -44 deg | 4.30 / 4.60 dB |
| ff_hot | 7 | 0.96 at -65 deg | 4.72 / 4.99 dB | 7 | 0.50 at -43 deg | 5.85 / 6.15 dB |

In HG |rho| moves about 20% over the corners while the eight codes move it by -8% to +4%, so the slow
corners pick code 7 and still miss the balance row. In LP the upper segment of RL1 is switched in for
gain, rho falls to about 0.5, and the pick sits at code 7, where the noise figure is lowest.

![S21, S11 and noise figure at tt](doc/sparameters_tt.png)

S21, S11 and noise figure at tt on the schematic, at the code picked in each mode, from the hg and lp
benches of `signoff run signoff/peak_null.toml`. The plot is drawn by `make plots`. The dotted lines
are the limits.

The crossings that the ranges allow (passives opposite to the MOS corner, hot and cold, and fast and
hot at 1.08 V) are in `doc/crossings.md`, from `make crossings`. The gain and noise budget at tt is in
`doc/budget.md`, from `make budget`.

### Blanking after power-up and mode change

MODE and CODE are static pins. The bias settles within 1.3 us after the supply and IREF reach their
levels, and within 0.9 us after a change of MODE and CODE; the output is not valid in between. The
tran bench measures 0.94 to 1.24 us after power-up and 0.60 to 0.86 us after the mode change (supply
current within 1% of its settled value, RFOUT within 1% of its step), with a step of 13 to 32 mV on
RFOUT, over the five corners of the same run.

### What the logs show

Every run keeps ngspice's log in its folder under `build/signoff/` (hg.log and lp.log for the command
benches, run.log for the decks). Each operating point of the hg and lp benches starts with dynamic gmin
stepping, which completes every time, at every corner and in every mismatch sample; the benches print
the count of such lines as log_gmin_lines. At ff_cold, and in LP at ss_hot, the rppd models print
OSDI debug warnings that a terminal-to-body voltage exceeds the model's vmax, at every analysis, on
resistors whose body sits at VSS while the resistor sits near VDD (xbias.xrf1, xbias.xrf5, xbuf.xrg5,
xcg.xrl1a and others); the benches print their count as log_warning_lines. They were not traced
further; no run at tt prints them.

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
| `cells/*.sch` | the six leaf cells as xschem schematics; lna_trim's regular array is typed out by `cells/gen_lna_trim.py` |
| `top/peak_null.spice` | the top level, hand-written, with the lumped inductors (Q = 10 at 4 GHz) |
| `benches/` | ngspice decks (tran, iip3, trim, pins_open, replicas), the block benches, the crossings configuration and the peaking script |
| `peaknull/` | measurement code: noise figure, k and delta, worst over band, code pick, IIP3, the hg and lp benches, the budget and the crossings table |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | budget, crossings, peaking inductors 10% off, design review, design failures, the plot of the main curves |

## Not built yet

These parts come later, and each stands in `signoff/pending` until it is built.

- The core layout, `lna_core`. The input, cancelling and summing stages with Cb, Cd and the trim
  switches are drawn and wired as one layout, so that the wires for `x`, d1, d2 and itrim exist. DRC,
  LVS and extraction run on that layout whole, and hg, lp and the model simulate its extracted netlist.
  The servo amplifier and the itrim diode sit in lna_bias, so itrim, d2r and vb2 cross from the core to
  the bias block.
- The model. It picks the trim code at each corner and mode from block simulations, and hg and lp
  (their mismatch samples too) are then judged at the model's code, with the transistor search's code
  printed beside it as a check. Until then hg and lp use the transistor search.
- The trim fault (an MSB of 4 units) and the layout fault (the substrate tie beside M2 left out), our
  own LU.b and wide-metal spacing script, and the datasheet.

## Running

The main job runs every bench at tt on the schematic and prints its figures and rows:

    make tt

It runs every bench even where one misses a row, and ends by naming the benches with a missed row or a
failed run, and make then reports an error. At tt two listed rows miss today, balance_hg (bench hg) and
gx_min (bench blk_cg), so it ends with "make tt: a row missed or a run failed in: hg blk_cg" until they
are met. Each bench's run folder is under `build/signoff/`.

The tests, which `.ci/run` calls:

    make test

Both build the Python environment first (`make venv`: numpy, scipy, scikit-rf, pytest and matplotlib in
build/venv, which the bench commands also use). `make signoff` runs the whole sign-off on every
configuration in `signoff/`, `make corners` runs every bench at each of the five corners without
mismatch, `make crossings` runs the block benches and hg and lp at the crossings and types out
`doc/crossings.md` (outside CI), `make peaking` runs hg and lp with each peaking inductor 10% off and
types out `doc/peaking.md`, and `make budget` types out `doc/budget.md`.

The project needs the `signoff` command, the project's sign-off tool, with ngspice 45, xschem and the
IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

The IP has no clocked logic and no RTL, so the logic parts of the check (a self-checking bench, an
Icarus reset test, the OpenROAD flow and a logic fault) do not apply. Every Python package that the
project imports (numpy, scipy, scikit-rf, pytest, matplotlib) was available.
