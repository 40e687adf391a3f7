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
nf_hg_mismatch, from `signoff run signoff/peak_null.toml`. The core (lna_core) is simulated from its
extracted layout, and lna_buf and lna_bias from their schematics, so the source column says
"extracted". The table is typed out by
`build/venv/bin/python -m peaknull.results build/signoff/peak_null/report.json` from that run's report.
Rows from s21_hg_low_supply down to pins_open_code are the project's own; the stretch rows gate
nothing. s21_hg_low_supply runs each corner's process and passives at 1.08 V and 85 C, where HG gain
is least, and takes the worse of 0 and 100 fF pads, so its "at" column names the corner with that
supply and temperature. The unmet rows stand in `signoff/pending` with their attempts. The datasheet, `doc/datasheet.md`, gives the same
rows with the rest of the part's description.

| row | worst figure | limit | at | source | verdict |
|---|---|---|---|---|---|
| s21_hg | 13.38 dB | at least 12 | ss_hot | extracted | met |
| nf_hg | 4.672 dB | at most 5 | ff_hot | extracted | met |
| nf_hg_mismatch | 4.016 dB | at most 5 | tt sample 26 | extracted | met |
| s11_hg | -10.28 dB | at most -8 | ss_cold | extracted | met |
| k_hg | 7.792 | at least 1 | ff_cold | extracted | met |
| delta_hg | 0.6281 | at most 1 | ss_hot | extracted | met |
| s21_lp | 7.378 dB | at least 8 | ss_hot | extracted | unmet |
| nf_lp | 6.301 dB | at most 6.5 | ss_hot | extracted | met |
| s11_lp | -11.71 dB | at most -8 | ss_cold | extracted | met |
| k_lp | 13.59 | at least 1 | ff_cold | extracted | met |
| delta_lp | 0.708 | at most 1 | ss_hot | extracted | met |
| power_hg | 13.3 mW | at most 14 | tt | extracted | met |
| power_lp | 6.895 mW | at most 7 | tt | extracted | met |
| function_tt | 18.92 dB | at least 12 | tt | extracted | met |
| function | 16.94 dB | at least 12 | ss_hot | extracted | met |
| quiet | 1.651e-05 mV | at most 1 | ss_hot | extracted | met |
| model_nf | 0.064 dB | at most 0.5 | ss_hot | extracted | met |
| s21_hg_low_supply | 12.4 dB | at least 12 | ff_cold temp=85 vdd=1.08 | extracted | met |
| cx_max | 0.05412 pF | at most 0.45 | ff_hot | extracted | met |
| gx_min | 10.87 mS | at least 18 | ss_hot | extracted | unmet |
| balance_hg | 0.4962 | at most 0.1 | ss_hot | extracted | unmet |
| replica_m1 | 0.04518 V | at most 0.1 | ff_hot | extracted | met |
| replica_m2 | 0.06079 V | at most 0.1 | ff_cold | extracted | met |
| replica_m3b | 0.01291 V | at most 0.1 | ff_hot | extracted | met |
| replica_m5 | 0.05318 V | at most 0.1 | ss_hot | extracted | met |
| trim_ratio_hg | 1.589 | at least 1.5833, at most 1.75 | ff_hot | extracted | met |
| trim_ratio_lp | 1.561 | at least 1.5833, at most 1.75 | ff_hot | extracted | unmet |
| bias_margin | 0.05471 V | at least 0.05 | ff_hot | extracted | met |
| code_pulls | 1.917 uA | at most 5 | ff_cold | extracted | met |
| sum_margin | 0.1549 V | at least 0.15 | ss_cold | extracted | met |
| trim_law | 0.1613 units | at most 1 | ff_hot | extracted | met |
| model_rho_monotonic | 1 | at least 1 | tt | extracted | met |
| trim_monotonic | 1 | at least 1 | tt | extracted | met |
| pins_open_mode | 1 | at least 1 | tt | extracted | met |
| pins_open_code | 4 | at least 4, at most 4 | tt | extracted | met |
| iip3 (stretch) | -9.42 dBm | at least -8 | tt | extracted | unmet |
| nf_4g (stretch) | 3.163 dB | at most 4 | tt | extracted | met |

hg and lp report every figure at the code that the model picks for the corner and mode (below), and
print the transistor search's code beside it (search_code). Both take the code whose |rho| at 4 GHz is
nearest 1, the balance gm2 RL2 = (1+A) gm1 RL1 in magnitude; rho's phase, which no code moves, is printed
beside it. The noise figure is quoted after trim (at the model's code) and before it (code 4), worst
over 2 to 6 GHz, from the same run.

| corner | HG code, model / search | HG rho | HG NF after / before trim | LP code, model / search | LP rho | LP NF after / before trim |
|---|---|---|---|---|---|---|
| tt | 7 / 7 | 0.60 at -67 deg | 3.87 / 4.10 dB | 7 / 7 | 0.40 at -43 deg | 5.22 / 5.59 dB |
| ss_hot | 7 / 7 | 0.50 at -61 deg | 4.57 / 4.77 dB | 7 / 7 | 0.37 at -42 deg | 6.30 / 6.71 dB |
| ss_cold | 7 / 7 | 0.56 at -64 deg | 3.25 / 3.42 dB | 7 / 7 | 0.40 at -42 deg | 4.48 / 4.84 dB |
| ff_cold | 7 / 7 | 0.71 at -72 deg | 3.33 / 3.54 dB | 7 / 7 | 0.44 at -44 deg | 4.32 / 4.63 dB |
| ff_hot | 7 / 7 | 0.63 at -70 deg | 4.67 / 4.94 dB | 7 / 7 | 0.41 at -44 deg | 5.93 / 6.28 dB |

On the extracted core |rho| sits at 0.50 to 0.71 in HG, so the model and the search pick code 7 at
every corner and in every mismatch sample, and the balance row is missed. The extraction's loads on d2
and sum, and the peaking on d1 raised for LP S21, lower |rho| against the schematic's 0.71 to 1.01. The
noise figure still meets its rows at every corner, and the raised peaking lowered it (HG NF at 4 GHz
and ss_hot from 4.16 to 3.90 dB, bench hg, extracted). In LP the upper segment of RL1 is switched in
for gain, rho falls to about 0.4, and the pick sits at code 7, where the noise figure is lowest.

![S21 and S11 at every corner](doc/sparameters.png)

![Noise figure at every corner](doc/noise_figure.png)

![Noise figure against code](doc/noise_code.png)

S21, S11 and the noise figure against frequency at every corner in both modes at the model's code, and
the noise figure against code, on the extracted core, from the hg and lp benches of
`signoff run signoff/peak_null.toml`. `make plots` draws them from that run's folder. The dotted lines
are the limits.

The crossings that the ranges allow (passives opposite to the MOS corner, hot and cold, and fast and
hot at 1.08 V) are in `doc/crossings.md`, from `make crossings`. On the extracted core LP S21 misses at
ss_hot_rlow (6.99 dB) and at ff_hot_lowv (7.91 dB), while HG S21 holds at every crossing (12.18 dB at
ss_hot_rlow at worst). The gain and noise budget at tt is in
`doc/budget.md`, from `make budget`.

## Model

`peaknull/model.py` is the small-signal equivalent of the signal path, written as nodal equations over
the design's nodes, with the boost, the two paths to the summing node with their peaking, the buffer
into 50 ohm, every noise source of `doc/budget.md`, and the trim law. `doc/model.md` gives its
equations. Its parameters are the operating points of the signal-path devices (found in the extracted
netlist by the nets that they sit on), the resistances and MIM values at the corner, the extracted
wiring and the lumped inductors, all printed at every code in the amplifier's own ngspice run.

The `model` bench runs hg's and lp's decks with these probes, picks the code from the model and
compares the model with the transistors at that code. Over the five corners the model's noise figure at
4 GHz is within 0.064 dB of the extracted transistors (row model_nf, at most 0.5 dB), and its S21 at 2, 4
and 6 GHz within 0.24 dB. The project row model_rho_monotonic holds that every code step raises the
model's |rho| in both modes, by the trim law that it reads from M2's current.

The hg and lp benches carry the same probes, so every mismatch sample is judged at the pick of a model
built from that sample's own ngspice run. The probes are `op` and `print` lines in the control block and
add no element, so a sample's devices take the same draws with them as without (when the probes were
added, nf_hg_mismatch read the same at its worst sample in runs with and without them).

`make records` (outside CI) types out `doc/records.md`: the model's S21 and noise figure against code
at every corner in both modes, the model's HG IIP3 at tt beside the transistors' two-tone IIP3, and
Touchstone files with noise parameters of the extracted core at the model's code for each corner and
mode, written into `build/records/touchstone/` and not committed. At tt in HG and code 4 the model gives
IIP3 = -8.79 dBm, 0.63 dB above the extracted transistors' two tones (-9.42 dBm, bench iip3), and puts
most of the third-order product in the buffer. On the transistors the gain falls from the smallest
input and is 1 dB down below the two-tone IIP3, while the supply current rises under the tone. The
model leaves that bias shift out, so its compression point is not quoted, nor its LP IIP3, which no
transistor two-tone run checks.

### Blanking after power-up and mode change

MODE and CODE are static pins. The output must be blanked for 1.6 us after the supply and IREF reach
their levels and for 1.3 us after a change of MODE and CODE, while the bias settles. Over the five
corners of the same run the tran bench measures 0.94 to 1.51 us after power-up in HG and 0.90 to
1.45 us in LP, 0.65 to 1.12 us from HG at code 7 to LP at code 0 and 0.74 to 1.22 us back, the
slowest at ss_hot. Each time is taken to a supply current within 1% of its settled value, the mean
over 3.6 to 4.0 us after the step. The mode change puts a step of 12 to 28 mV on RFOUT, which comes within
1% of its peak in 8.5 ns.

### What the logs show

Every run keeps ngspice's log in its folder under `build/signoff/` (hg.log and lp.log for the command
benches, run.log for the decks). Many operating points of the hg and lp benches start with dynamic gmin
stepping (56 times in most runs, none in LP at ff_hot), and it completes every time it starts, at every
corner and in every mismatch sample; the benches print the count of such lines as log_gmin_lines. Some
operating points print OSDI debug warnings from the rppd models, that a terminal-to-body voltage exceeds
the model's vmax, on resistors whose body sits at VSS while the resistor sits near VDD (the core's loads
and gate-bias resistors, xbuf.xrf and xbuf.xrg5, and the bias block's). In the sign-off run the hg bench
prints 159 such lines at tt, 2 at ss_hot and 168 at ff_cold, and the lp bench 110 at tt and 648 at
ss_hot; the other corners print none, and the mismatch samples print 0 to 2108. They are spread over
several of a run's analyses. The benches print their count as log_warning_lines. They were not traced
further. The model's noise figure agrees with the transistors of those runs within 0.064 dB (bench
model).

## Layout

The core, lna_core, is drawn by `layout/lna_core.tcl`, which places the four cells that
`layout/trim.tcl`, `layout/cs.tcl`, `layout/cg.tcl` and `layout/sum.tcl` draw from the kit's devices
(with the drawing steps they share in `layout/draw.tcl`), and wires them by hand. `make layout` runs the script in Magic and adds EXTBlock over the rppd bodies
with KLayout, giving `build/layout/lna_core.gds`; no GDS is committed. The core is 170.2 x 101.8 um.

![lna_core layout](doc/lna_core.png)

The picture is drawn by `make picture` from the built layout.

- The trim row runs along the bottom: 35 unit sources and their switches in one common-centroid row
  with a dummy at each end, the code inverters and weak pulls at its left, and the pins on the left edge.
- The cancelling stage sits at the left: M2's 20 units and M2r in one interdigitated row with a dummy at
  each end and a substrate tie under the whole row, Cd as a 2x2 block of MIMs right above M2's gates,
  RL2 and Msw beside the row, and the replica load under the vdd rail.
- The input stage sits right of it, with M1 at its right edge, RL1a and RL1b right above M1's drain, and
  Cb with its corner under M1's gate.
- The summing stage sits at the right: C3a across the gap from M1's drain, the 2x2 C3 block below it,
  and M3a stacked on M3b at the right edge, sharing the sum strap.
- d2 crosses from the cancelling stage to the top plates of Cb and C3 on TopMetal1, and d1 runs about
  11 um on TopMetal1 from M1's drain to C3a. Cb, C3 and C3a have their Metal5 plates on the gates.

`signoff run signoff/lna_core.toml` signs off the drawn core alone: zero errors in the kit's DRC deck,
an LVS match, a C-only extraction, the row c_d1 from `benches/core.sp`, and the wiring bench. c_d1 reads
105.6 fF at ss_hot against its 86 fF and stands in `signoff/pending`. Every bench of
`signoff/peak_null.toml` simulates the extracted core.

| net | extracted wiring (fF) | schematic's estimate (fF) |
|---|---|---|
| x | 61.0 | 51 |
| d1 | 15.7 | 14 |
| d2 | 65.6 | 32 |
| sum | 36.3 | 10 |

The extracted figure is the sum of every capacitor of the extracted netlist with a plate on the net
(bench wires of `signoff/lna_core.toml`, extracted, no corner changes it). It counts coupling to other
signal nets too: the top-plate edges of Cd onto g2 (17 fF of x's) and of Cb and C3 onto g1 and g3
(10 fF of d2's), and the coupling between the source and drain strips inside M2 (about 26 fF of d2's)
and inside M3a and M3b (about 27 fF of sum's). The estimate is the wire load that the leaf schematics
carried before the core was drawn.

`make rules` measures two of the kit's rules on the built core with our own KLayout script
(`peaknull/rules.py`): LU.b, where every part of an N+ area outside a well must lie within 20 um of a
substrate tie, and the wide-metal spacings (M1.e, M2.e to M5.e, M1.f to M5.f, TM2.bR). It prints each
rule's count of violations and worst figure. On the core (`make rules` on the built layout) every
count is 0; LU.b's worst point is
4.86 um from a tie, and M5.f's worst space is 0.600 um, at its limit.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, rebuilt and rerun on the
rows that must catch it. The figures are from the faults checks of `signoff run signoff/peak_null.toml`
and `signoff run signoff/lna_core.toml`.

| patch | slip | caught by |
|---|---|---|
| `tests/faults/boost_from_d1.patch` | Cb taken from d1, in the layout and the schematic together | s11_hg, -2.59 dB at ff_cold (its best corner), extracted |
| `tests/faults/trim_msb_4_units.patch` | the trim MSB switches 4 units in place of 8: two of its positions in each half of the row typed as always-on units, in the generator, the sheet and the layout alike | trim_law, 5.61 to 5.69 units at every corner, and model_rho_monotonic, 0 at every corner (the model's \|rho\| falls from code 3 to code 4) |
| `tests/faults/no_m2_tie.patch` | the substrate tie beside M2 left out | the kit's DRC (LU.b, 15 areas) and `make rules` (LU.b, 17 areas, worst 31.24 um) |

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
| `cells/*.sch` | the six leaf cells and the core sheet (lna_core) as xschem schematics; lna_trim's regular array is typed out by `cells/gen_lna_trim.py` |
| `layout/` | the Magic scripts that draw the core, and the KLayout scripts for EXTBlock and the picture |
| `top/peak_null.spice` | the top level, hand-written, with the lumped inductors (Q = 10 at 4 GHz) |
| `benches/` | ngspice decks (tran, iip3, trim, pins_open, replicas), the block benches, the crossings and records configurations and the peaking script |
| `peaknull/` | the model (`model.py`, its probes in `probes.py`, its bench `model_bench.py`, its IIP3 and compression in `distortion.py`), and measurement code: noise figure, k and delta, worst over band, code pick, IIP3 from two tones, the hg and lp benches, the budget, the crossings table, the Touchstone writer, the records, the plots, the datasheet's tables, the wiring sums and the layout rules |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the datasheet, the model, the records, budget, crossings, peaking inductors 10% off, design review, design failures, the plots of the main curves and the layout |

## Running

The main job builds the core's layout and runs every bench at tt on its extracted netlist, and prints
the figures and rows:

    make tt

It runs every bench even where one misses a row, and ends by naming the benches with a missed row or a
failed run, and make then reports an error. At tt two listed rows miss today, balance_hg (bench hg) and
gx_min (bench blk_cg), so it ends with "make tt: a row missed or a run failed in: hg blk_cg" until they
are met. Each bench's run folder is under `build/signoff/`.

The tests, which `.ci/run` calls:

    make test

Both build the Python environment first (`make venv`: numpy, scipy, scikit-rf, pytest, matplotlib and
the klayout module in build/venv, which the bench commands also use). `make layout` builds the core's
layout, `make rules` measures LU.b and the wide-metal spacing on it, and `make picture` draws
`doc/lna_core.png`. `make signoff` runs the whole sign-off on every
configuration in `signoff/`, `make corners` runs every bench at each of the five corners without
mismatch, `make crossings` runs the block benches and hg and lp at the crossings and types out
`doc/crossings.md` (outside CI), `make peaking` runs hg and lp with each peaking inductor 10% off and
types out `doc/peaking.md`, and `make budget` types out `doc/budget.md`.

`make records` (outside CI) runs `benches/records/records.toml`: the model's S21 and noise figure
against code at the five corners, the model's HG IIP3 at tt beside the transistors' two-tone
figure, and a Touchstone file for each mode at the five corners into
`build/records/touchstone/`, and types out `doc/records.md`. Each Touchstone file holds the amplifier
with its 100 fF pads between the 50-ohm ports from 0.1 to 20 GHz in 0.1 GHz steps (version 1, S in RI),
and the noise parameters on the same grid, at the model's code (or at the code given by
`make records CODE=5`). The noise parameters come from ngspice's sp noise analysis, referred to 290 K.
Each run checks the 50-ohm noise figure computed from the written file against a .noise run in the same
deck, set up as in the hg and lp benches, and fails where they differ by more than 0.05 dB over 2 to
6 GHz (nf50_error_db) or where NFmin lies above the 50-ohm noise figure (nfmin_margin_db). `make plots`
draws the plots in `doc/` from a finished `make signoff` run, and `make datasheet` types the
datasheet's tables into `doc/datasheet.md` from it (`make datasheet-tables` prints them).

The project needs the `signoff` command, the project's sign-off tool, with ngspice 45, xschem, Magic
8.3, netgen, KLayout 0.30 and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

The IP has no clocked logic and no RTL, so the logic parts of the check (a self-checking bench, an
Icarus reset test, the OpenROAD flow and a logic fault) do not apply. Every Python package that the
project imports (numpy, scipy, scikit-rf, pytest, matplotlib, klayout) was available.
