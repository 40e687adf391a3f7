# peak-null datasheet

peak-null is a 2 to 6 GHz low-noise amplifier IP for the receive path of a multi-band radio, on IHP
SG13G2 with sg13_lv devices and one supply. It is a noise-cancelling common-gate amplifier with
capacitive gm-boosting: a common-gate input matched to 50 ohm at a fraction of the usual current, a
common-source cancelling stage whose inverted output boosts the input device's gate, a summing stage,
and a buffer into 50 ohm. A 3-bit trim code sets the cancelling stage's current, and a mode pin selects
high gain (HG) or low power (LP). The inductors (Ls at the input, three peaking inductors and the
buffer's choke) are lumped parts outside the drawn core, with a Q of 10 at 4 GHz.

Every figure below comes from `signoff run signoff/peak_null.toml` on the extracted core (lna_core)
with lna_buf and lna_bias as schematics, at the code that the model picks, unless its line names
another run. The tables of rows, noise figure, model and power are typed into this file by
`make datasheet` from that run.

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | in | 50-ohm RF input, at VSS for DC through Ls (8.4 nH) |
| RFOUT | out | 50-ohm RF output, AC-coupled |
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | in | 50 uA reference current, sunk by the IP |
| MODE | in | 1 for HG, 0 for LP; weak pull to HG when open |
| CODE2, CODE1, CODE0 | in | trim code, CODE2 the MSB; weak pulls to code 4 when open |

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.08 to 1.32 V, 1.20 V typical |
| temperature | -20 to 85 C |
| IREF | 50 uA from a source fed by VDD |
| source and load | 50 ohm, with up to 100 fF of pad capacitance at each port |
| MODE and CODE | static CMOS levels; CODE is written with MODE, at the code that the model picks for the mode and corner |
| process corners | tt, ss and ff with the passives at their typical, worst and best cases |
| VDD and VSS connections | no series inductance at the pins |

Every figure holds with VDD and VSS connected at the pins with no series inductance, which is how the
amplifier is simulated. Ls and the load return through VSS together, so an inductance in the ground
connection is shared by the input and the output. One of the order of a bond wire makes the amplifier
potentially unstable (k under 1) and spoils the input match, and an inductance in the supply connection
spoils the match. Both connections must therefore have low inductance, for example several parallel
bonds or bumps.

The trim current is I(k) = IU (21 + 2k) for code k = 0 to 7, from 21 always-on unit sources and 2, 4
and 8 switched ones, so M2's current spans 0.75 to 1.25 of its nominal in equal steps.

## Performance

The rows of the specification and the project's own rows, worst over the five corners (tt; ss_hot and
ss_cold at 1.08 V; ff_cold and ff_hot at 1.32 V; -20 and 85 C), with 30 fixed-seed mismatch samples at
tt for nf_hg_mismatch. Band figures are the worst over 2 to 6 GHz; k and delta over 0.1 to 20 GHz and
the eight codes. The stretch rows gate nothing. Every row is taken with 100 fF of pad capacitance at
each port, and s21_hg_low_supply also without pads: it holds HG S21 at 1.08 V and 85 C on the tt, ss
and ff transistors with each corner's passives, where HG gain is least.

<!-- begin spec -->
| row | limit | worst figure | corner | source | verdict |
|---|---|---|---|---|---|
| s21_hg | at least 12 | 13.38 dB | ss_hot | extracted | met |
| nf_hg | at most 5 | 4.672 dB | ff_hot | extracted | met |
| nf_hg_mismatch | at most 5 | 4.016 dB | tt sample 26 | extracted | met |
| s11_hg | at most -8 | -10.28 dB | ss_cold | extracted | met |
| k_hg | at least 1 | 7.792 | ff_cold | extracted | met |
| delta_hg | at most 1 | 0.6281 | ss_hot | extracted | met |
| s21_lp | at least 8 | 7.378 dB | ss_hot | extracted | unmet |
| nf_lp | at most 6.5 | 6.301 dB | ss_hot | extracted | met |
| s11_lp | at most -8 | -11.71 dB | ss_cold | extracted | met |
| k_lp | at least 1 | 13.59 | ff_cold | extracted | met |
| delta_lp | at most 1 | 0.708 | ss_hot | extracted | met |
| power_hg | at most 14 | 13.3 mW | tt | extracted | met |
| power_lp | at most 7 | 6.895 mW | tt | extracted | met |
| function_tt | at least 12 | 18.92 dB | tt | extracted | met |
| function | at least 12 | 16.94 dB | ss_hot | extracted | met |
| quiet | at most 1 | 1.651e-05 mV | ss_hot | extracted | met |
| model_nf | at most 0.5 | 0.064 dB | ss_hot | model, extracted | met |
| s21_hg_low_supply | at least 12 | 12.4 dB | ff_cold temp=85 vdd=1.08 | extracted | met |
| cx_max | at most 0.45 | 0.05412 pF | ff_hot | extracted | met |
| gx_min | at least 18 | 10.87 mS | ss_hot | extracted | unmet |
| balance_hg | at most 0.1 | 0.4962 | ss_hot | extracted | unmet |
| replica_m1 | at most 0.1 | 0.04518 V | ff_hot | extracted | met |
| replica_m2 | at most 0.1 | 0.06079 V | ff_cold | extracted | met |
| replica_m3b | at most 0.1 | 0.01291 V | ff_hot | extracted | met |
| replica_m5 | at most 0.1 | 0.05318 V | ss_hot | extracted | met |
| trim_ratio_hg | at least 1.5833, at most 1.75 | 1.589 | ff_hot | extracted | met |
| trim_ratio_lp | at least 1.5833, at most 1.75 | 1.561 | ff_hot | extracted | unmet |
| bias_margin | at least 0.05 | 0.05471 V | ff_hot | extracted | met |
| code_pulls | at most 5 | 1.917 uA | ff_cold | extracted | met |
| sum_margin | at least 0.15 | 0.1549 V | ss_cold | extracted | met |
| trim_law | at most 1 | 0.1613 units | ff_hot | extracted | met |
| model_rho_monotonic | at least 1 | 1 | tt | model, extracted | met |
| trim_monotonic | at least 1 | 1 | tt | extracted | met |
| pins_open_mode | at least 1 | 1 | tt | extracted | met |
| pins_open_code | at least 4, at most 4 | 4 | tt | extracted | met |
| iip3 (stretch) | at least -8 | -9.42 dBm | tt | extracted | unmet |
| nf_4g (stretch) | at most 4 | 3.163 dB | tt | extracted | met |
<!-- end spec -->

## Noise figure before and after trim

Worst over 2 to 6 GHz before trim (code 4) and after it (the model's code), and at 4 GHz after trim.
The model and the transistor search pick the same code at every corner and in every mismatch sample.

<!-- begin noise -->
| mode | corner | model's code | search's code | worst NF before trim (code 4) | worst NF after trim | NF after trim at 4 GHz |
|---|---|---|---|---|---|---|
| HG | tt | 7 | 7 | 4.100 dB | 3.870 dB | 3.163 dB |
| HG | ss_hot | 7 | 7 | 4.770 dB | 4.574 dB | 3.884 dB |
| HG | ss_cold | 7 | 7 | 3.419 dB | 3.247 dB | 2.677 dB |
| HG | ff_cold | 7 | 7 | 3.543 dB | 3.329 dB | 2.619 dB |
| HG | ff_hot | 7 | 7 | 4.943 dB | 4.672 dB | 3.781 dB |
| LP | tt | 7 | 7 | 5.593 dB | 5.219 dB | 4.663 dB |
| LP | ss_hot | 7 | 7 | 6.713 dB | 6.301 dB | 5.518 dB |
| LP | ss_cold | 7 | 7 | 4.839 dB | 4.483 dB | 3.932 dB |
| LP | ff_cold | 7 | 7 | 4.628 dB | 4.325 dB | 3.903 dB |
| LP | ff_hot | 7 | 7 | 6.281 dB | 5.934 dB | 5.404 dB |
<!-- end noise -->

On the extracted core |rho| is 0.50 to 0.71 in HG and about 0.4 in LP, under 1 at every code, so both
picks sit at code 7, the end of the trim's range, and the HG balance row is missed (see below).

## Curves

S21, S11 and the noise figure against frequency at every corner in both modes at the model's code, and
the noise figure against code, from the hg and lp benches of the same run (drawn by `make plots`).

![S21 and S11 at every corner](sparameters.png)

![Noise figure at every corner](noise_figure.png)

![Noise figure against code](noise_code.png)

## Model

The model of gain, noise and cancellation (`peaknull/model.py`, equations in `doc/model.md`) takes its
parameters from the amplifier's own ngspice run at each corner, probed at the block nodes of the
extracted netlist. Its noise figure at 4 GHz is within 0.064 dB of the extracted transistors at every
corner (row model_nf, at most 0.5 dB). The model's S21 at 2, 4 and 6 GHz sits beside the transistors'
at the same code:

<!-- begin model -->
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
<!-- end model -->

## Gain and noise budget

The budgets at tt and code 4 are in `doc/budget.md` (`make budget`, extracted core). At 4 GHz in HG the
common-gate stage with the boost gains 7.9 from x to d1 and the cancelling stage 4.0 from g2 to d2, the
coupling-cap dividers pass 0.92 to 0.95, and the buffer gains 1.43 into 50 ohm. Of F - 1 = 1.17 at
4 GHz in HG, M2 takes 0.55, RL1 0.21, the summing stage 0.13, RL2 0.08, M1's residue after
cancellation 0.07 and the buffer 0.06. In LP M2 takes 0.92 of F - 1 = 2.16, and the summing stage and the
buffer grow toward 6 GHz.

## Supply power

Idle supply power at tt and code 7, the highest current, with IREF's source counted (bench tran):

<!-- begin power -->
| mode | supply power at tt |
|---|---|
| HG | 13.298 mW |
| LP | 6.895 mW |
<!-- end power -->

## Settling

MODE and CODE are static pins. The output must be blanked for 1.6 us after the supply and IREF reach
their levels and for 1.3 us after a change of MODE and CODE, while the bias settles. Over the five
corners the supply current comes within 1% of its settled value (the mean over 3.6 to 4.0 us after the
step) in 0.94 to 1.51 us after power-up in HG and 0.90 to 1.45 us in LP, in 0.65 to 1.12 us from HG at
code 7 to LP at code 0, and in 0.74 to 1.22 us back, the slowest at ss_hot (bench tran). The mode
change puts a step of 12 to 28 mV on RFOUT, which comes within 1% of its peak in 8.5 ns.

## Linearity

At tt in HG and code 4 the extracted transistors read IIP3 = -9.42 dBm in a two-tone test at 4.00 and
4.08 GHz with -30 dBm per tone (bench iip3; the stretch row asks for -8 dBm). The model's IIP3, from
the third-order coefficients of each device's swept curve carried through its network (`make records`,
bench distortion, `doc/records.md`), is -8.79 dBm at code 4 and -9.07 dBm at code 7, so at code 4 it
lies 0.63 dB above the transistors'. In the model the buffer M5 makes about 72% of the third-order
product.

On the transistors the gain falls from the smallest input, and it is 1 dB down at an input below the
two-tone IIP3. The supply current rises under the tone, a bias shift that the model leaves out, so no
compression point is quoted. No LP figure is quoted either, because no transistor two-tone run checks
LP.

## Layout

The drawn core, lna_core, holds the input, cancelling and summing stages with Cb, Cd, C3, C3a and the
trim, and measures 170.2 x 101.8 um. It has zero errors in the kit's DRC deck and matches its schematic
in LVS (`signoff run signoff/lna_core.toml`). The buffer and the bias block are not drawn, and the
inductors sit outside the core.

![lna_core layout](lna_core.png)

## Not met and not built

Each item stands in `signoff/pending` with its attempts.

- LP S21 reads 7.38 dB at ss_hot against at least 8 dB (9.6 to 11.6 dB at the other corners). The
  extracted wiring on d2 and sum cost about 2 dB against the schematic; three rounds of peaking and
  capacitor changes brought back 0.85 dB, and more peaking on d1 takes M3b under its margin at ss_cold.
- The input conductance G at x reads 10.9 to 12.7 mS against at least 18 mS, in LP at code 0 and 6 GHz.
  S11 stays at -10.3 dB or better in both modes, so the match row is met.
- The HG balance | |rho| - 1 | reads 0.29 to 0.50 against at most 0.1, at code 7. The noise figure
  rows are met at every corner.
- The LP trim ratio I2(7)/I2(0) reads 1.561 at ff_hot against 1.583 to 1.750.
- The capacitance at d1 of the core alone reads 105.6 fF against at most 86 fF.
- lna_buf and lna_bias are not drawn; they are simulated from their schematics.
