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
| 2 v(x) / vs, the input divider with Ls and the pads | 0.852 | 0.840 | 0.845 |
| d1 / x, common gate with the boost | 6.472 | 6.658 | 5.571 |
| g2 / x, the Cd divider | 0.904 | 0.910 | 0.927 |
| d2 / g2, the cancelling stage with peaked RL2 | 4.033 | 4.130 | 3.712 |
| g3 / d2, the C3 divider | 0.932 | 0.939 | 0.947 |
| sum / x, the summing stage output | 7.373 | 6.817 | 5.099 |
| g5 / sum, the C5 divider | 0.922 | 0.921 | 0.921 |
| RFOUT / g5, the buffer into 50 ohm | 1.075 | 1.208 | 1.281 |
| S21 (dB) | 15.9 | 16.1 | 14.1 |

## Gain in LP

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| 2 v(x) / vs, the input divider with Ls and the pads | 0.907 | 0.950 | 0.959 |
| d1 / x, common gate with the boost | 5.665 | 5.144 | 4.071 |
| g2 / x, the Cd divider | 0.918 | 0.927 | 0.939 |
| d2 / g2, the cancelling stage with peaked RL2 | 3.324 | 3.034 | 2.724 |
| g3 / d2, the C3 divider | 0.939 | 0.948 | 0.955 |
| sum / x, the summing stage output | 5.786 | 4.342 | 2.926 |
| g5 / sum, the C5 divider | 0.937 | 0.937 | 0.937 |
| RFOUT / g5, the buffer into 50 ohm | 0.590 | 0.666 | 0.712 |
| S21 (dB) | 9.2 | 8.2 | 5.4 |

## Noise in HG

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| M2, the cancelling device | 0.562 | 0.519 | 0.597 |
| RL1 | 0.266 | 0.215 | 0.191 |
| RL2 and the mode switch | 0.122 | 0.079 | 0.049 |
| summing stage (M3a, M3b, Rg3) | 0.147 | 0.163 | 0.218 |
| buffer (M5, RD, RF, Rg5) | 0.086 | 0.087 | 0.125 |
| loss of Ls | 0.094 | 0.024 | 0.011 |
| M1, the residue after cancellation | 0.008 | 0.014 | 0.070 |
| M2r and Rg2 | 0.013 | 0.014 | 0.014 |
| loss of the peaking inductors | 0.010 | 0.008 | 0.007 |
| Rg1 | 0.001 | 0.002 | 0.003 |
| bias and trim | 0.004 | 0.007 | 0.012 |
| noise factor F | 2.31 | 2.13 | 2.30 |
| noise figure (dB) | 3.64 | 3.29 | 3.61 |

## Noise in LP

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| M2, the cancelling device | 0.817 | 0.746 | 0.864 |
| RL1 | 0.307 | 0.262 | 0.245 |
| RL2 and the mode switch | 0.192 | 0.142 | 0.112 |
| summing stage (M3a, M3b, Rg3) | 0.324 | 0.374 | 0.513 |
| buffer (M5, RD, RF, Rg5) | 0.274 | 0.344 | 0.598 |
| loss of Ls | 0.094 | 0.024 | 0.011 |
| M1, the residue after cancellation | 0.017 | 0.046 | 0.148 |
| M2r and Rg2 | 0.012 | 0.013 | 0.014 |
| loss of the peaking inductors | 0.019 | 0.017 | 0.018 |
| Rg1 | 0.004 | 0.004 | 0.006 |
| bias and trim | 0.002 | 0.005 | 0.010 |
| noise factor F | 3.06 | 2.98 | 3.54 |
| noise figure (dB) | 4.86 | 4.74 | 5.49 |

## Reading the budget

- M2 is the largest noise term in both modes, once the boost and the cancellation have taken M1 down
  to a few percent of F - 1 in HG. More M2 current is the direct way to a lower noise figure.
- RL1 is the second term. It falls as RL1 rises, which is one reason the cancelling ratio rho sits
  below 1 (doc/failures.md).
- The dividers onto M2, M3b and M5 pass 0.90 to 0.95 in both modes.
- In LP the buffer gains less than 1 into 50 ohm at 1.1 mA, and the summing node loses about half its
  gain between 2 and 6 GHz. These two set the LP S21 at 6 GHz, which misses its 8 dB row.
