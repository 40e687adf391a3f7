# Gain and noise budget

The budget is taken at tt (1.20 V, 27 C) and code 4 on the schematic, from one AC run and one
`.noise` run of the whole amplifier between 50-ohm ports with the pad capacitances. The gain steps are
ratios of node voltages at the same frequency, so that each pole and divider of the signal path shows
as its own line. Each noise line is the output noise power of a group of devices over that of the
source resistor (held at 290 K), so the lines add up to F - 1. The devices sit at the circuit
temperature.

The HG tables come from `signoff sim signoff/peak_null.toml budget --corner tt` and the LP tables from
`signoff sim signoff/peak_null.toml budget_lp --corner tt` (both run `build/venv/bin/python -m peaknull.budget`).
`make budget` runs both and types out this file with `build/venv/bin/python -m peaknull.budget_doc`.

## Gain in HG

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| 2 v(x) / vs, the input divider with Ls and the pads | 0.785 | 0.773 | 0.997 |
| d1 / x, common gate with the boost | 5.025 | 7.174 | 7.717 |
| g2 / x, the Cd divider | 0.904 | 0.910 | 0.949 |
| d2 / g2, the cancelling stage with peaked RL2 | 4.079 | 4.603 | 3.059 |
| g3 / d2, the C3 divider | 0.936 | 0.936 | 0.934 |
| sum / x, the summing stage output | 6.526 | 7.718 | 6.493 |
| g5 / sum, the C5 divider | 0.946 | 0.947 | 0.949 |
| RFOUT / g5, the buffer into 50 ohm | 1.100 | 1.341 | 1.346 |
| S21 (dB) | 14.5 | 17.6 | 18.4 |

## Gain in LP

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| 2 v(x) / vs, the input divider with Ls and the pads | 0.927 | 1.036 | 1.111 |
| d1 / x, common gate with the boost | 5.116 | 4.917 | 4.144 |
| g2 / x, the Cd divider | 0.929 | 0.942 | 0.953 |
| d2 / g2, the cancelling stage with peaked RL2 | 2.663 | 2.273 | 1.777 |
| g3 / d2, the C3 divider | 0.932 | 0.936 | 0.942 |
| sum / x, the summing stage output | 5.501 | 4.575 | 3.323 |
| g5 / sum, the C5 divider | 0.953 | 0.954 | 0.955 |
| RFOUT / g5, the buffer into 50 ohm | 0.746 | 0.913 | 0.919 |
| S21 (dB) | 11.2 | 12.3 | 10.2 |

## Noise in HG

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| M2, the cancelling device | 0.649 | 0.581 | 0.639 |
| RL1 and its mode switch | 0.297 | 0.225 | 0.131 |
| RL2 and the mode switch | 0.145 | 0.083 | 0.030 |
| summing stage (M3a, M3b, Rg3a, Rg3) | 0.234 | 0.159 | 0.137 |
| buffer (M5, RF, Rg5) | 0.120 | 0.081 | 0.062 |
| loss of Ls | 0.094 | 0.024 | 0.011 |
| M1, the residue after cancellation | 0.001 | 0.045 | 0.143 |
| Rg2, M2r and its replica load | 0.013 | 0.014 | 0.015 |
| loss of the peaking inductors | 0.038 | 0.026 | 0.028 |
| Rg1 | 0.002 | 0.002 | 0.003 |
| bias and trim | 0.000 | 0.000 | 0.002 |
| noise factor F | 2.59 | 2.24 | 2.20 |
| noise figure (dB) | 4.14 | 3.50 | 3.42 |

## Noise in LP

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| M2, the cancelling device | 1.047 | 0.951 | 1.091 |
| RL1 and its mode switch | 0.336 | 0.277 | 0.229 |
| RL2 and the mode switch | 0.308 | 0.221 | 0.158 |
| summing stage (M3a, M3b, Rg3a, Rg3) | 0.310 | 0.310 | 0.407 |
| buffer (M5, RF, Rg5) | 0.189 | 0.200 | 0.298 |
| loss of Ls | 0.094 | 0.024 | 0.011 |
| M1, the residue after cancellation | 0.026 | 0.076 | 0.220 |
| Rg2, M2r and its replica load | 0.013 | 0.014 | 0.014 |
| loss of the peaking inductors | 0.059 | 0.033 | 0.034 |
| Rg1 | 0.006 | 0.006 | 0.007 |
| bias and trim | 0.000 | 0.000 | 0.001 |
| noise factor F | 3.39 | 3.11 | 3.47 |
| noise figure (dB) | 5.30 | 4.93 | 5.40 |

## Reading the budget

- M2 is the largest noise term in both modes, once the boost and the cancellation have taken M1 down
  to a few percent of F - 1 in HG below 4 GHz. More M2 current is the direct way to a lower noise
  figure.
- RL1 is the second term in HG up to 4 GHz. At 6 GHz in HG M1's residue and the summing stage come
  ahead of it, because rho lags by about 64 degrees at 4 GHz and the cancellation is partial.
- In LP the summing stage and the buffer grow toward 6 GHz, where the summing node has lost about 40%
  of its 2 GHz gain. The buffer on its choke gains 0.75 to 0.92 into 50 ohm in LP and 1.10 to 1.35 in
  HG.
- The dividers onto M2, M3b and M5 pass 0.90 to 0.96 in both modes.
