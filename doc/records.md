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
| 0 | 13.01 | 4.50 | 3.74 |
| 1 | 13.18 | 4.37 | 3.62 |
| 2 | 13.33 | 4.26 | 3.52 |
| 3 | 13.46 | 4.16 | 3.43 |
| 4 | 13.59 | 4.07 | 3.35 |
| 5 | 13.69 | 3.98 | 3.27 |
| 6 | 13.79 | 3.91 | 3.21 |
| 7* | 13.88 | 3.84 | 3.14 |

### HG, ss_hot

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 11.98 | 5.18 | 4.48 |
| 1 | 12.14 | 5.05 | 4.35 |
| 2 | 12.28 | 4.93 | 4.24 |
| 3 | 12.40 | 4.83 | 4.14 |
| 4 | 12.51 | 4.74 | 4.05 |
| 5 | 12.60 | 4.65 | 3.97 |
| 6 | 12.69 | 4.58 | 3.90 |
| 7* | 12.77 | 4.50 | 3.83 |

### HG, ss_cold

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 14.00 | 3.74 | 3.14 |
| 1 | 14.15 | 3.63 | 3.04 |
| 2 | 14.28 | 3.54 | 2.96 |
| 3 | 14.39 | 3.46 | 2.88 |
| 4 | 14.50 | 3.38 | 2.81 |
| 5 | 14.59 | 3.31 | 2.75 |
| 6 | 14.67 | 3.25 | 2.70 |
| 7* | 14.75 | 3.20 | 2.65 |

### HG, ff_cold

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 13.87 | 3.90 | 3.11 |
| 1 | 14.04 | 3.78 | 3.01 |
| 2 | 14.20 | 3.68 | 2.92 |
| 3 | 14.33 | 3.59 | 2.85 |
| 4 | 14.45 | 3.51 | 2.77 |
| 5 | 14.56 | 3.43 | 2.71 |
| 6 | 14.66 | 3.36 | 2.65 |
| 7* | 14.75 | 3.30 | 2.60 |

### HG, ff_hot

| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |
|---|---|---|---|
| 0 | 11.91 | 5.41 | 4.44 |
| 1 | 12.10 | 5.26 | 4.31 |
| 2 | 12.26 | 5.13 | 4.19 |
| 3 | 12.40 | 5.02 | 4.09 |
| 4 | 12.54 | 4.91 | 4.00 |
| 5 | 12.66 | 4.82 | 3.92 |
| 6 | 12.77 | 4.73 | 3.84 |
| 7* | 12.86 | 4.65 | 3.77 |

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

The model's IIP3 comes from the third-order coefficients of each signal-path device's swept curve, carried through the model's network; its 1 dB compression point from the devices' describing functions on the same network (`peaknull/distortion.py`, bench distortion). The transistors' figure is the iip3 bench: two -30 dBm tones at 4.00 and 4.08 GHz, HG, code 4, on the extracted core.

| mode | code | model IIP3 | model 1 dB compression (input) | largest third-order part | most compressed at the 1 dB point, its Gm / gm |
|---|---|---|---|---|---|
| HG | 7 | -10.10 dBm | -9.00 dBm | M5, 78% | M3b, 0.45 |
| HG | 4 | -9.82 dBm | -8.70 dBm | M5, 78% | M3b, 0.43 |
| LP | 7 | -10.74 dBm | -2.78 dBm | M5, 83% | M3b, 0.42 |
| LP | 4 | -10.31 dBm | -2.27 dBm | M5, 82% | M3b, 0.39 |

The transistors read IIP3 = -8.91 dBm (HG, code 4). In the model the buffer makes most of the third-order product, while the 1 dB point is set by the summing node's headroom (M3b leaving saturation). The devices sit in moderate inversion, so the gain first rises with power before it falls, and the 1 dB point lies above the IIP3.

## Touchstone files

Each corner and mode is written as `build/records/touchstone/peak_null_MODE_CORNER_codeK.s2p` (not committed), with the 100 fF pads at both ports and the noise parameters referred to 290 K. The check column is the largest difference over 2 to 6 GHz between the 50-ohm noise figure computed from the file's noise parameters and the `.noise` run on the same netlist.

| mode | corner | code | S21 at 4 GHz (dB) | NFmin at 4 GHz (dB) | NF 50 ohm at 4 GHz (dB) | check (dB) |
|---|---|---|---|---|---|---|
| HG | tt | 7 | 18.49 | 3.08 | 3.18 | 4.5e-05 |
| HG | ss_hot | 7 | 16.76 | 3.74 | 3.90 | 3.8e-05 |
| HG | ss_cold | 7 | 19.05 | 2.60 | 2.69 | 4.9e-05 |
| HG | ff_cold | 7 | 19.90 | 2.56 | 2.63 | 5.1e-05 |
| HG | ff_hot | 7 | 17.85 | 3.67 | 3.80 | 4.0e-05 |
| LP | tt | 7 | 12.22 | 4.32 | 4.66 | 3.1e-05 |
| LP | ss_hot | 7 | 10.30 | 5.09 | 5.52 | 2.6e-05 |
| LP | ss_cold | 7 | 12.64 | 3.64 | 3.93 | 3.7e-05 |
| LP | ff_cold | 7 | 14.01 | 3.64 | 3.90 | 3.7e-05 |
| LP | ff_hot | 7 | 11.92 | 5.02 | 5.40 | 2.7e-05 |
