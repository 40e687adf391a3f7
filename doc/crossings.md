# Crossings

The crossings are corners that the specification's ranges allow beyond its five: passives opposite to
the MOS corner, hot and cold, and fast and hot at the low supply. Each bench ran once at each crossing
on the schematic, without mismatch, from

    make crossings

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rlow | ss | 1.08 V | -20 C | bcs |
| ss_hot_rlow | ss | 1.08 V | 85 C | bcs |
| ff_cold_rhigh | ff | 1.32 V | -20 C | wcs |
| ff_hot_rhigh | ff | 1.32 V | 85 C | wcs |
| ff_hot_lowv | ff | 1.08 V | 85 C | bcs |

Each cell gives the row's figure; a figure that misses its limit is marked "missed". The hg and lp
benches search all eight codes in the run, pick the code with |rho| nearest 1, and take k and delta
over every code; the block benches hold their rows at codes 0 and 7 in both modes where they say so.

| row | limit | ss_cold_rlow | ss_hot_rlow | ff_cold_rhigh | ff_hot_rhigh | ff_hot_lowv |
|---|---|---|---|---|---|---|
| s21_hg | at least 12 dB | 14.43 dB | 12.49 dB | 16.7 dB | 14.84 dB | 12.78 dB |
| nf_hg | at most 5.0 dB | 3.51 dB | 4.899 dB | 3.149 dB | 4.42 dB | 4.84 dB |
| s11_hg | at most -8 dB | -10.89 dB | -14.76 dB | -9.757 dB | -12.63 dB | -14.13 dB |
| k_hg | at least 1.0 | 9.204 | 11.83 | 7.532 | 9.5 | 11.24 |
| delta_hg | at most 1.0 | 0.5979 | 0.6213 | 0.5817 | 0.5954 | 0.6073 |
| s21_lp | at least 8 dB | 10.33 dB | 8.093 dB | 12.94 dB | 10.85 dB | 8.86 dB |
| nf_lp | at most 6.5 dB | 4.524 dB | 6.179 dB | 4.123 dB | 5.672 dB | 6.013 dB |
| s11_lp | at most -8 dB | -14.14 dB | -15.45 dB | -11.65 dB | -13.71 dB | -15.57 dB |
| k_lp | at least 1.0 | 14.13 | 17.81 | 11.93 | 14.74 | 17.2 |
| delta_lp | at most 1.0 | 0.6778 | 0.694 | 0.6504 | 0.6668 | 0.6795 |
| nf_4g (stretch) | at most 4.0 dB | 2.907 dB | 4.144 dB missed | 2.658 dB | 3.805 dB | 4.068 dB missed |
| cx_max | at most 0.45 pF | 0.03548 pF | 0.1598 pF | -0.02081 pF | 0.1122 pF | 0.2044 pF |
| gx_min | at least 18 mS | 13.69 mS missed | 12.39 mS missed | 14.71 mS missed | 13.28 mS missed | 12.81 mS missed |
| balance_hg | at most 0.1 | 0.101 missed | 0.1898 missed | 0.0618 | 0.1589 missed | 0.1575 missed |
| replica_m1 | at most 0.1 V | 0.02555 V | 0.03085 V | 0.05744 V | 0.06286 V | 0.04313 V |
| replica_m2 | at most 0.1 V | 0.0496 V | 0.04908 V | 0.06013 V | 0.06014 V | 0.0476 V |
| replica_m3b | at most 0.1 V | 0.005779 V | 0.008178 V | 0.01127 V | 0.01455 V | 0.01088 V |
| replica_m5 | at most 0.1 V | 0.03696 V | 0.03942 V | 0.05254 V | 0.05486 V | 0.04141 V |
| trim_ratio_hg | at least 1.5833 and at most 1.75 | 1.616 | 1.607 | 1.594 | 1.585 | 1.589 |
| trim_ratio_lp | at least 1.5833 and at most 1.75 | 1.632 | 1.606 | 1.59 | 1.561 missed | 1.57 missed |
| bias_margin | at least 0.05 V | 0.09632 V | 0.07368 V | 0.1308 V | 0.05471 V | 0.05331 V |
| code_pulls | at most 5 uA | 0.9325 uA | 0.6606 uA | 1.917 uA | 1.321 uA | 0.9164 uA |
| sum_margin | at least 0.15 V | 0.166 V | 0.1968 V | 0.4532 V | 0.4877 V | 0.2811 V |
| trim_law | at most 1.0 units | 0.01175 units | 0.02963 units | 0.01083 units | 0.1612 units | 0.1738 units |
| trim_monotonic | at least 1 | 1 | 1 | 1 | 1 | 1 |
