# Gain and noise budget

The budget is taken at tt (1.20 V, 27 C) and code 4 on the extracted core, from one AC run and one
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
| 2 v(x) / vs, the input divider with Ls and the pads | 0.795 | 0.859 | 1.043 |
| d1 / x, common gate with the boost | 5.217 | 7.891 | 7.292 |
| g2 / x, the Cd divider | 0.906 | 0.921 | 0.946 |
| d2 / g2, the cancelling stage with peaked RL2 | 3.996 | 3.986 | 2.274 |
| g3 / d2, the C3 divider | 0.921 | 0.918 | 0.927 |
| sum / x, the summing stage output | 6.497 | 7.607 | 5.468 |
| g5 / sum, the C5 divider | 0.946 | 0.945 | 0.946 |
| RFOUT / g5, the buffer into 50 ohm | 1.061 | 1.426 | 1.475 |
| S21 (dB) | 14.3 | 18.9 | 18.0 |

## Gain in LP

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| 2 v(x) / vs, the input divider with Ls and the pads | 0.953 | 1.114 | 1.171 |
| d1 / x, common gate with the boost | 4.986 | 4.647 | 3.708 |
| g2 / x, the Cd divider | 0.931 | 0.945 | 0.954 |
| d2 / g2, the cancelling stage with peaked RL2 | 2.517 | 1.940 | 1.443 |
| g3 / d2, the C3 divider | 0.916 | 0.920 | 0.931 |
| sum / x, the summing stage output | 5.216 | 4.069 | 2.755 |
| g5 / sum, the C5 divider | 0.954 | 0.954 | 0.955 |
| RFOUT / g5, the buffer into 50 ohm | 0.659 | 0.892 | 0.925 |
| S21 (dB) | 9.9 | 11.7 | 9.1 |

## Noise in HG

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| M2, the cancelling device | 0.643 | 0.549 | 0.573 |
| RL1 and its mode switch | 0.292 | 0.212 | 0.089 |
| RL2 and the mode switch | 0.143 | 0.078 | 0.024 |
| summing stage (M3a, M3b, Rg3a, Rg3) | 0.226 | 0.132 | 0.172 |
| buffer (M5, RF, Rg5) | 0.108 | 0.062 | 0.071 |
| loss of Ls | 0.094 | 0.024 | 0.011 |
| M1, the residue after cancellation | 0.003 | 0.065 | 0.156 |
| Rg2, M2r and its replica load | 0.012 | 0.013 | 0.013 |
| loss of the peaking inductors | 0.045 | 0.033 | 0.033 |
| Rg1 | 0.002 | 0.002 | 0.003 |
| bias and trim | 0.000 | 0.001 | 0.002 |
| noise factor F | 2.57 | 2.17 | 2.15 |
| noise figure (dB) | 4.10 | 3.37 | 3.32 |

## Noise in LP

| | 2 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| M2, the cancelling device | 1.041 | 0.921 | 1.019 |
| RL1 and its mode switch | 0.337 | 0.277 | 0.200 |
| RL2 and the mode switch | 0.306 | 0.212 | 0.135 |
| summing stage (M3a, M3b, Rg3a, Rg3) | 0.319 | 0.324 | 0.504 |
| buffer (M5, RF, Rg5) | 0.201 | 0.220 | 0.389 |
| loss of Ls | 0.094 | 0.024 | 0.011 |
| M1, the residue after cancellation | 0.035 | 0.115 | 0.298 |
| Rg2, M2r and its replica load | 0.011 | 0.012 | 0.013 |
| loss of the peaking inductors | 0.075 | 0.044 | 0.047 |
| Rg1 | 0.006 | 0.006 | 0.007 |
| bias and trim | 0.000 | 0.000 | 0.002 |
| noise factor F | 3.43 | 3.16 | 3.62 |
| noise figure (dB) | 5.35 | 4.99 | 5.59 |

## Reading the budget

- M2 is the largest noise term in both modes, once the boost and the cancellation have taken M1 down
  to a few percent of F - 1 in HG below 4 GHz. More M2 current is the direct way to a lower noise
  figure.
- RL1 is the second term in HG up to 4 GHz. At 6 GHz in HG M1's residue and the summing stage come
  ahead of it, because rho lags by about 66 degrees at 4 GHz and the cancellation is partial.
- In LP the summing stage and the buffer grow toward 6 GHz, where the summing node has lost about half
  of its 2 GHz gain. The buffer on its choke gains 0.66 to 0.93 into 50 ohm in LP and 0.97 to 1.36 in
  HG.
- The dividers onto M2, M3b and M5 pass 0.90 to 0.96 in both modes.
