# Gain and noise budget

The budget is taken at tt (1.20 V, 27 C) and code 4 on the schematic, from one AC run and one
`.noise` run of the whole amplifier between 50-ohm ports with the pad capacitances. The gain steps are
ratios of node voltages at the same frequency, so that each pole and divider of the signal path shows
as its own line. Each noise line is the output noise power of a group of devices over that of the
source resistor (held at 290 K), so the lines add up to F - 1. The devices sit at the circuit
temperature.

The HG tables come from `signoff sim signoff/peak_null.toml budget --corner tt` and the LP tables from
`signoff sim signoff/peak_null.toml budget_lp --corner tt` (both run `python3 -m peaknull.budget`).
`make budget` runs both and types out this file with `python3 -m peaknull.budget_doc`.

## Gain in HG

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| 2 v(x) / vs, the input divider with Ls and the pads | 0.849 | 0.840 | 0.863 |
| d1 / x, common gate with the boost | 6.432 | 6.620 | 5.567 |
| g2 / x, the Cd divider | 0.904 | 0.910 | 0.929 |
| d2 / g2, the cancelling stage with peaked RL2 | 4.056 | 4.168 | 3.626 |
| g3 / d2, the C3 divider | 0.931 | 0.936 | 0.942 |
| sum / x, the summing stage output | 7.513 | 7.284 | 5.701 |
| g5 / sum, the C5 divider | 0.951 | 0.950 | 0.950 |
| RFOUT / g5, the buffer into 50 ohm | 0.937 | 1.055 | 1.129 |
| S21 (dB) | 15.1 | 15.8 | 14.4 |

## Gain in LP

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| 2 v(x) / vs, the input divider with Ls and the pads | 0.905 | 0.957 | 0.976 |
| d1 / x, common gate with the boost | 5.636 | 5.125 | 4.113 |
| g2 / x, the Cd divider | 0.918 | 0.928 | 0.940 |
| d2 / g2, the cancelling stage with peaked RL2 | 3.343 | 3.006 | 2.629 |
| g3 / d2, the C3 divider | 0.937 | 0.944 | 0.951 |
| sum / x, the summing stage output | 6.026 | 4.834 | 3.446 |
| g5 / sum, the C5 divider | 0.960 | 0.960 | 0.960 |
| RFOUT / g5, the buffer into 50 ohm | 0.466 | 0.527 | 0.567 |
| S21 (dB) | 7.8 | 7.4 | 5.3 |

## Noise in HG

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| M2, the cancelling device | 0.562 | 0.519 | 0.598 |
| RL1 | 0.266 | 0.214 | 0.189 |
| RL2 and the mode switch | 0.122 | 0.079 | 0.047 |
| summing stage (M3a, M3b, Rg3) | 0.147 | 0.162 | 0.216 |
| buffer (M5, RD, RF, Rg5) | 0.097 | 0.092 | 0.123 |
| loss of Ls | 0.094 | 0.024 | 0.011 |
| M1, the residue after cancellation | 0.008 | 0.014 | 0.071 |
| M2r and Rg2 | 0.013 | 0.014 | 0.014 |
| loss of the peaking inductors | 0.011 | 0.008 | 0.007 |
| Rg1 | 0.001 | 0.002 | 0.003 |
| bias and trim | 0.004 | 0.006 | 0.011 |
| noise factor F | 2.32 | 2.13 | 2.29 |
| noise figure (dB) | 3.66 | 3.29 | 3.60 |

## Noise in LP

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| M2, the cancelling device | 0.817 | 0.746 | 0.865 |
| RL1 | 0.307 | 0.261 | 0.244 |
| RL2 and the mode switch | 0.192 | 0.142 | 0.111 |
| summing stage (M3a, M3b, Rg3) | 0.324 | 0.374 | 0.511 |
| buffer (M5, RD, RF, Rg5) | 0.361 | 0.407 | 0.639 |
| loss of Ls | 0.094 | 0.024 | 0.011 |
| M1, the residue after cancellation | 0.017 | 0.045 | 0.148 |
| M2r and Rg2 | 0.012 | 0.013 | 0.014 |
| loss of the peaking inductors | 0.023 | 0.019 | 0.021 |
| Rg1 | 0.004 | 0.004 | 0.006 |
| bias and trim | 0.002 | 0.004 | 0.009 |
| noise factor F | 3.15 | 3.04 | 3.58 |
| noise figure (dB) | 4.99 | 4.83 | 5.54 |

## Reading the budget

- M2 is the largest noise term in both modes, once the boost and the cancellation have taken M1 down
  to a few percent of F - 1 in HG. More M2 current is the direct way to a lower noise figure.
- RL1 is the second term in HG up to 4 GHz. Its share falls as RL1 rises, which is one reason the
  cancelling ratio rho sits below 1 (doc/failures.md). At 6 GHz in HG the summing stage comes ahead of
  it, and in LP both the summing stage and the buffer do.
- The dividers onto M2, M3b and M5 pass 0.90 to 0.96 in both modes.
- In LP the buffer gains about 0.5 into 50 ohm at 1.1 mA, and the summing node loses over 40% of its
  gain between 2 and 6 GHz. These two set the LP S21 at 6 GHz, which misses its 8 dB row.
