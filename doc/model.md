# Model

The model (`peaknull/model.py`) is the small-signal equivalent of peak-null's signal path, solved at
one frequency and trim code at a time. It predicts S21, S11, the noise figure and the cancellation
ratio rho against frequency and code in each mode, and it picks the trim code. Its parameters are
probed at each corner in the whole amplifier's own ngspice run, so on the drawn core they come from
the extracted netlist.

## Equations

The signal path is written as nodal equations over the design's own nodes: x, g1, d1, g2, d2, g3a,
g3, sum, g5, the buffer's drain and RFOUT, with the load midpoints and the lumped inductors' inner
nodes. Supplies, bias lines and the trim's inner nodes are AC ground. Each transistor is
id = gm vgs + gmb vbs + gds vds with its gate, drain and source capacitances, and each resistor,
capacitor and inductor is its own admittance. The bench's 50-ohm ports and 100 fF pads are part of the
network.

Solved by hand with one lumped load per node, the same equations give the plan's relations, and the
tests in `tests/test_model.py` hold the model to them on a network of ideal parts:

- the cancelling stage inverts the input, v2 = -A vx with A = gm2 Z2 and the Cd divider, where Z2 is
  RL2 in series with its peaking inductor, in parallel with d2's capacitance;
- Cb drives M1's gate with v2, so M1 sees vgs = -(1+A) vx and the input conductance is
  G = (1+A) gm1, which sets S11 with the capacitance at x, Ls and the pad;
- the common-gate output is v1 = G Z1 vx, with Z1 = RL1 (its two segments, the upper one bypassed by
  Msw1 in HG) and its peaking at ld1;
- the summing node takes vsum = w1 v1 - w2 v2, with w1 = gm3a / Ysum and w2 = gm3b / Ysum through
  C3a and C3, and Ysum = gm3a + gmb3a + gds3a + gds3b with the buffer's input;
- M1's channel noise cancels when rho = A Rs w2 / (w1 RL1) = 1; the model takes rho, as the hg and lp
  benches do, from a test current across M1 and the signal, which gives the weights w1 and w2;
- the buffer drives 50 ohm through Cout from a drain on its choke, with RF fed back to its gate;
- the noise factor is F = 1 + sum over k of S_k |Z_k|^2 / ((4 k T0 / Rs) |Z_x|^2), where Z_k is the
  output voltage per ampere of source k, S_k is a transistor's drain noise density at its own
  temperature or 4 k T / R of a resistor at the circuit's, and the source is held at T0 = 290 K;
- the trim law: M2's current I2(k) is read at every code, gm2 and its noise follow (I2(k)/I2(4))^n
  and gds2 follows I2(k)/I2(4). The exponent n comes from gm2 at codes 0 and 7 (0.68 in HG and
  0.69 in LP at tt, bench model, extracted).

The pick is the code whose |rho| at 4 GHz is nearest 1, by the same function as the benches
(`peaknull.trim.pick_balance`).

## Parameters

`peaknull/probes.py` finds the parts of the signal path in the flattened netlist by the nets that
they sit on (M1 between d1 and x with its gate on g1, M2's fingers from d2 to VSS with their gates on
g2, and so on), so the extracted core's renumbered devices are found as well as the schematic's. At
every code the bench runs an operating point and prints, into a file of its own:

- for M1, M2, M3a, M3b, M5 and the two mode switches, each finger's gm, gmb, gds, intrinsic and
  overlap capacitances, junction capacitances, drain noise density sid and current (M2 alone at the
  codes other than 4);
- for the kit resistors of the loads, the gate bias and the buffer's feedback, their resistance r_dc;
- for every MIM on a signal node, its capacitance at the corner.

The extracted wiring capacitors are read from the netlist, and the lumped inductors with their series
resistors from the top level. Fingers are summed per device.

Left out: the transcapacitances of the transistors (cdg against cgd), gate resistance, induced gate
noise, the rppd bodies' capacitance, and the small-signal response of the bias block and the trim.

## Against the transistors

The `model` bench of `signoff/peak_null.toml` runs the hg and lp decks with the probes, builds the
model from them, picks the code, and compares the model with the transistors of the same run at the
model's code. The locked row model_nf holds the noise figure at 4 GHz within 0.5 dB at every corner.

The table is typed out by `make datasheet-tables` from that run (extracted core, model's code):

| mode | corner | code | NF at 4 GHz, model / transistors | S21 at 2, 4, 6 GHz, model | S21 at 2, 4, 6 GHz, transistors |
|---|---|---|---|---|---|
| HG | tt | 7 | 3.131 / 3.163 dB | 14.60, 19.25, 18.26 dB | 14.57, 19.17, 18.40 dB |
| HG | ss_hot | 7 | 3.820 / 3.884 dB | 13.47, 17.54, 15.83 dB | 13.38, 17.42, 15.86 dB |
| HG | ss_cold | 7 | 2.637 / 2.677 dB | 15.45, 19.79, 18.33 dB | 15.41, 19.71, 18.39 dB |
| HG | ff_cold | 7 | 2.592 / 2.619 dB | 15.46, 20.65, 20.28 dB | 15.44, 20.58, 20.52 dB |
| HG | ff_hot | 7 | 3.754 / 3.781 dB | 13.56, 18.57, 17.94 dB | 13.54, 18.51, 18.16 dB |
| LP | tt | 7 | 4.652 / 4.663 dB | 10.33, 12.25, 9.75 dB | 10.32, 12.22, 9.66 dB |
| LP | ss_hot | 7 | 5.498 / 5.518 dB | 8.93, 10.34, 7.45 dB | 8.91, 10.30, 7.38 dB |
| LP | ss_cold | 7 | 3.922 / 3.932 dB | 11.14, 12.68, 9.89 dB | 11.12, 12.64, 9.83 dB |
| LP | ff_cold | 7 | 3.897 / 3.903 dB | 11.62, 14.04, 11.92 dB | 11.61, 14.01, 11.82 dB |
| LP | ff_hot | 7 | 5.375 / 5.404 dB | 9.61, 11.96, 9.77 dB | 9.59, 11.92, 9.65 dB |

The worst difference in the noise figure at 4 GHz is 0.064 dB (HG, ss_hot), and in S21 0.24 dB (HG, ff_cold,
6 GHz). Both modes pick code 7 at every corner, as the transistor search does.

## What the model shows

At tt in HG and code 7 (bench model of `signoff sim signoff/peak_null.toml model --corner tt`,
extracted), the plan's balance formula with |A| = 3.85, RL1 = 159 ohm and w2/w1 = 1.04 gives
rho = 1.26, while the model's rho, from the test current as the benches take it, is 1.05 at -15
degrees at 2 GHz, 0.60 at -64 degrees at 4 GHz and 0.36 at -31 degrees at 6 GHz. A lags by 44 degrees
at 4 GHz, so the cancellation that holds near 2 GHz is half lost at 4 GHz, where the pick is taken. This is why balance_hg is missed
at every corner although the static balance sits above 1: a code cannot move rho's frequency
dependence, which belongs to the d1 and d2 loads.

## Mismatch samples

The hg and lp benches carry the same probes, so each mismatch sample builds its own model from its own
ngspice run and is judged at that model's pick. The probes are `op` and `print` lines in the control
block, and no element is added to the netlist, so the sample's devices take the same draws as they
would without them: when the probes were added, nf_hg_mismatch read the same at its worst sample in
sign-off runs with and without them. In all 30 samples the model and the search pick code 7.

## Trim fault

`tests/faults/trim_msb_4_units.patch` types two of the MSB's positions in each half of the trim row as
always-on units, in `cells/gen_lna_trim.py`, its sheet and `layout/trim.tcl` alike, so the MSB switches
4 units and LVS still matches. In the faults check of
`signoff run signoff/peak_null.toml` the trim law reads 5.61 to 5.69 units off (row trim_law) and the
model's |rho| falls from code 3 to code 4 (row model_rho_monotonic reads 0) at every corner. The model's
noise figure still agrees with the faulty transistors (0.03 dB at tt, model bench on a patched copy),
because both read the same netlist; the fault is caught by the trim law that the model reads, not by its agreement.
