# Crossings

The crossings are corners that the specification's ranges allow beyond its five: passives opposite to
the MOS corner, hot and cold, and fast and hot at the low supply. Each bench ran once at each crossing
on the extracted core, without mismatch, from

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
| s21_hg | at least 12 dB | 13.48 dB | 11.49 dB missed | 15.79 dB | 13.89 dB | 11.83 dB missed |
| nf_hg | at most 5.0 dB | 3.487 dB | 4.885 dB | 3.127 dB | 4.405 dB | 4.815 dB |
| s11_hg | at most -8 dB | -11.43 dB | -14.71 dB | -9.69 dB | -12.36 dB | -15.17 dB |
| k_hg | at least 1.0 | 9.389 | 11.91 | 7.763 | 9.655 | 11.12 |
| delta_hg | at most 1.0 | 0.6156 | 0.6399 | 0.5894 | 0.6148 | 0.6242 |
| s21_lp | at least 8 dB | 9.367 dB | 6.99 dB missed | 11.9 dB | 9.664 dB | 7.91 dB missed |
| nf_lp | at most 6.5 dB | 4.585 dB | 6.404 dB | 4.226 dB | 5.899 dB | 6.202 dB |
| s11_lp | at most -8 dB | -13.28 dB | -11.98 dB | -11.22 dB | -12.71 dB | -12.27 dB |
| k_lp | at least 1.0 | 15.49 | 19.45 | 13.21 | 16.26 | 18.59 |
| delta_lp | at most 1.0 | 0.6936 | 0.7112 | 0.6672 | 0.6854 | 0.6959 |
| nf_4g (stretch) | at most 4.0 dB | 2.776 dB | 4.004 dB missed | 2.541 dB | 3.682 dB | 3.906 dB |
| cx_max | at most 0.45 pF | -0.07054 pF | 0.06414 pF | -0.1189 pF | 0.01937 pF | 0.09123 pF |
| gx_min | at least 18 mS | 11.95 mS missed | 10.74 mS missed | 12.98 mS missed | 11.62 mS missed | 11.11 mS missed |
| balance_hg | at most 0.1 | 0.3939 missed | 0.4534 missed | 0.3485 missed | 0.4172 missed | 0.432 missed |
| replica_m1 | at most 0.1 V | 0.02344 V | 0.02877 V | 0.05519 V | 0.06065 V | 0.04105 V |
| replica_m2 | at most 0.1 V | 0.0496 V | 0.04908 V | 0.06013 V | 0.06014 V | 0.0476 V |
| replica_m3b | at most 0.1 V | 0.005779 V | 0.008178 V | 0.01127 V | 0.01455 V | 0.01088 V |
| replica_m5 | at most 0.1 V | 0.0399 V | 0.0424 V | 0.05671 V | 0.05902 V | 0.04492 V |
| trim_ratio_hg | at least 1.5833 and at most 1.75 | 1.616 | 1.607 | 1.594 | 1.585 | 1.589 |
| trim_ratio_lp | at least 1.5833 and at most 1.75 | 1.632 | 1.606 | 1.59 | 1.561 missed | 1.57 missed |
| bias_margin | at least 0.05 V | 0.09632 V | 0.07368 V | 0.1308 V | 0.05471 V | 0.05331 V |
| code_pulls | at most 5 uA | 0.9325 uA | 0.6606 uA | 1.917 uA | 1.321 uA | 0.9164 uA |
| sum_margin | at least 0.15 V | 0.1606 V | 0.193 V | 0.4471 V | 0.4833 V | 0.2763 V |
| trim_law | at most 1.0 units | 0.01175 units | 0.02964 units | 0.01086 units | 0.1613 units | 0.1738 units |
| trim_monotonic | at least 1 | 1 | 1 | 1 | 1 | 1 |
