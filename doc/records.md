# Long records

These records come from the model (`peaknull/model.py`) with its parameters probed at each corner on
the extracted core, and from the extracted core itself for the Touchstone files. They are run outside
CI by `make records` (benches in `benches/records/records.toml`), and this file is typed out by
`build/venv/bin/python -m peaknull.records_doc`. The model's pick is marked with an asterisk.

## S21 and noise figure against code (model)

S21 is the least and the noise figure the largest over 2 to 6 GHz. Each code's full curves are in `build/records/spec/model_records/CORNER/model_MODE.csv`.

### HG, tt

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 13.73 | 4.48 | 3.73 |
| 1 | 13.90 | 4.35 | 3.61 |
| 2 | 14.05 | 4.24 | 3.51 |
| 3 | 14.18 | 4.13 | 3.42 |
| 4 | 14.30 | 4.04 | 3.33 |
| 5 | 14.41 | 3.96 | 3.26 |
| 6 | 14.51 | 3.88 | 3.19 |
| 7* | 14.60 | 3.82 | 3.13 |

### HG, ss_hot

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 12.68 | 5.15 | 4.46 |
| 1 | 12.83 | 5.02 | 4.34 |
| 2 | 12.97 | 4.91 | 4.23 |
| 3 | 13.09 | 4.80 | 4.13 |
| 4 | 13.20 | 4.71 | 4.04 |
| 5 | 13.30 | 4.63 | 3.96 |
| 6 | 13.39 | 4.55 | 3.89 |
| 7* | 13.47 | 4.48 | 3.82 |

### HG, ss_cold

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 14.70 | 3.72 | 3.13 |
| 1 | 14.85 | 3.61 | 3.04 |
| 2 | 14.98 | 3.52 | 2.95 |
| 3 | 15.10 | 3.44 | 2.87 |
| 4 | 15.20 | 3.37 | 2.81 |
| 5 | 15.29 | 3.30 | 2.74 |
| 6 | 15.37 | 3.24 | 2.69 |
| 7* | 15.45 | 3.18 | 2.64 |

### HG, ff_cold

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 14.59 | 3.88 | 3.10 |
| 1 | 14.76 | 3.76 | 3.00 |
| 2 | 14.91 | 3.66 | 2.91 |
| 3 | 15.04 | 3.57 | 2.84 |
| 4 | 15.16 | 3.49 | 2.77 |
| 5 | 15.27 | 3.41 | 2.70 |
| 6 | 15.37 | 3.35 | 2.64 |
| 7* | 15.46 | 3.28 | 2.59 |

### HG, ff_hot

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 12.61 | 5.38 | 4.42 |
| 1 | 12.79 | 5.23 | 4.29 |
| 2 | 12.96 | 5.11 | 4.18 |
| 3 | 13.10 | 4.99 | 4.08 |
| 4 | 13.23 | 4.88 | 3.98 |
| 5 | 13.35 | 4.79 | 3.90 |
| 6 | 13.46 | 4.70 | 3.82 |
| 7* | 13.56 | 4.62 | 3.75 |

### LP, tt

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 8.23 | 6.21 | 5.53 |
| 1 | 8.51 | 6.02 | 5.36 |
| 2 | 8.77 | 5.84 | 5.22 |
| 3 | 9.00 | 5.69 | 5.08 |
| 4 | 9.21 | 5.55 | 4.96 |
| 5 | 9.40 | 5.42 | 4.85 |
| 6 | 9.58 | 5.30 | 4.75 |
| 7* | 9.75 | 5.19 | 4.65 |

### LP, ss_hot

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 5.91 | 7.40 | 6.47 |
| 1 | 6.19 | 7.19 | 6.29 |
| 2 | 6.45 | 7.00 | 6.13 |
| 3 | 6.68 | 6.83 | 5.98 |
| 4 | 6.90 | 6.67 | 5.84 |
| 5 | 7.10 | 6.53 | 5.72 |
| 6 | 7.28 | 6.39 | 5.61 |
| 7* | 7.45 | 6.27 | 5.50 |

### LP, ss_cold

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 8.32 | 5.44 | 4.75 |
| 1 | 8.62 | 5.26 | 4.60 |
| 2 | 8.88 | 5.09 | 4.46 |
| 3 | 9.12 | 4.94 | 4.33 |
| 4 | 9.33 | 4.81 | 4.21 |
| 5 | 9.53 | 4.68 | 4.11 |
| 6 | 9.72 | 4.57 | 4.01 |
| 7* | 9.89 | 4.47 | 3.92 |

### LP, ff_cold

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 10.42 | 5.16 | 4.68 |
| 1 | 10.70 | 4.99 | 4.53 |
| 2 | 10.89 | 4.84 | 4.40 |
| 3 | 11.07 | 4.70 | 4.28 |
| 4 | 11.22 | 4.59 | 4.17 |
| 5 | 11.37 | 4.49 | 4.07 |
| 6 | 11.50 | 4.40 | 3.98 |
| 7* | 11.62 | 4.31 | 3.90 |

### LP, ff_hot

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 8.39 | 6.86 | 6.23 |
| 1 | 8.64 | 6.68 | 6.07 |
| 2 | 8.87 | 6.51 | 5.93 |
| 3 | 9.08 | 6.37 | 5.80 |
| 4 | 9.23 | 6.23 | 5.68 |
| 5 | 9.36 | 6.11 | 5.57 |
| 6 | 9.49 | 5.99 | 5.47 |
| 7* | 9.61 | 5.88 | 5.38 |

## Linearity at tt

The model's IIP3 comes from the third-order coefficients of each signal-path device's swept curve, carried through the model's network (`peaknull/distortion.py`, bench distortion). The transistors' figure is the iip3 bench: two -30 dBm tones at 4.00 and 4.08 GHz, HG, code 4, on the extracted core.

| mode | code | model IIP3 | largest third-order part |
|---|---|---|---|
| HG | 7 | -9.07 dBm | M5, 73% |
| HG | 4 | -8.79 dBm | M5, 72% |

The transistors read IIP3 = -9.42 dBm (HG, code 4), so the model's figure at that code lies 0.63 dB above theirs. The model's 1 dB compression point and its LP figures are not given: on the transistors the gain falls from the smallest input while the supply current rises under the tone, a bias shift that the model leaves out, and no transistor two-tone run checks LP.

## Touchstone files

Each corner and mode is written as `build/records/touchstone/peak_null_MODE_CORNER_codeK.s2p` (not committed), with the 100 fF pads at both ports and the noise parameters referred to 290 K. The check column is the largest difference over 2 to 6 GHz between the 50-ohm noise figure computed from the file's noise parameters and the `.noise` run on the same netlist.

| mode | corner | code | S21 at 4 GHz (dB) | NFmin at 4 GHz (dB) | NF 50 ohm at 4 GHz (dB) | check (dB) |
|---|---|---|---|---|---|---|
| HG | tt | 7 | 19.17 | 3.06 | 3.16 | 4.5e-05 |
| HG | ss_hot | 7 | 17.42 | 3.72 | 3.88 | 3.8e-05 |
| HG | ss_cold | 7 | 19.71 | 2.59 | 2.68 | 5.0e-05 |
| HG | ff_cold | 7 | 20.58 | 2.55 | 2.62 | 5.1e-05 |
| HG | ff_hot | 7 | 18.51 | 3.66 | 3.78 | 4.0e-05 |
| LP | tt | 7 | 12.22 | 4.32 | 4.66 | 3.1e-05 |
| LP | ss_hot | 7 | 10.30 | 5.09 | 5.52 | 2.6e-05 |
| LP | ss_cold | 7 | 12.64 | 3.64 | 3.93 | 3.7e-05 |
| LP | ff_cold | 7 | 14.01 | 3.64 | 3.90 | 3.7e-05 |
| LP | ff_hot | 7 | 11.92 | 5.02 | 5.40 | 2.7e-05 |
