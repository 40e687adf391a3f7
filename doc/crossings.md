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
| s21_hg | at least 12 dB | 14.17 dB | 12.18 dB | 16.51 dB | 14.6 dB | 12.54 dB |
| nf_hg | at most 5.0 dB | 3.466 dB | 4.854 dB | 3.112 dB | 4.382 dB | 4.784 dB |
| s11_hg | at most -8 dB | -11.44 dB | -14.71 dB | -9.694 dB | -12.36 dB | -15.18 dB |
| k_hg | at least 1.0 | 9.186 | 11.65 | 7.585 | 9.455 | 10.88 |
| delta_hg | at most 1.0 | 0.6074 | 0.6319 | 0.5822 | 0.606 | 0.6154 |
| s21_lp | at least 8 dB | 9.367 dB | 6.99 dB missed | 11.9 dB | 9.664 dB | 7.91 dB missed |
| nf_lp | at most 6.5 dB | 4.585 dB | 6.404 dB | 4.226 dB | 5.899 dB | 6.202 dB |
| s11_lp | at most -8 dB | -13.28 dB | -11.98 dB | -11.22 dB | -12.71 dB | -12.27 dB |
| k_lp | at least 1.0 | 15.49 | 19.45 | 13.21 | 16.26 | 18.59 |
| delta_lp | at most 1.0 | 0.6936 | 0.7112 | 0.6672 | 0.6854 | 0.6959 |
| nf_4g (stretch) | at most 4.0 dB | 2.765 dB | 3.987 dB | 2.533 dB | 3.669 dB | 3.889 dB |
| cx_max | at most 0.45 pF | -0.06901 pF | 0.06525 pF | -0.1168 pF | 0.02085 pF | 0.09248 pF |
| gx_min | at least 18 mS | 11.95 mS missed | 10.74 mS missed | 12.98 mS missed | 11.62 mS missed | 11.11 mS missed |
| balance_hg | at most 0.1 | 0.3944 missed | 0.4538 missed | 0.3493 missed | 0.4178 missed | 0.4325 missed |
| replica_m1 | at most 0.1 V | 0.02344 V | 0.02877 V | 0.05519 V | 0.06065 V | 0.04105 V |
| replica_m2 | at most 0.1 V | 0.0496 V | 0.04908 V | 0.06013 V | 0.06014 V | 0.0476 V |
| replica_m3b | at most 0.1 V | 0.005779 V | 0.008178 V | 0.01127 V | 0.01455 V | 0.01088 V |
| replica_m5 | at most 0.1 V | 0.0399 V | 0.0424 V | 0.05671 V | 0.05902 V | 0.04492 V |
| trim_ratio_hg | at least 1.5833 and at most 1.75 | 1.616 | 1.607 | 1.594 | 1.585 | 1.589 |
| trim_ratio_lp | at least 1.5833 and at most 1.75 | 1.632 | 1.606 | 1.59 | 1.561 missed | 1.57 missed |
| bias_margin | at least 0.05 V | 0.09632 V | 0.07368 V | 0.1308 V | 0.05471 V | 0.05331 V |
| code_pulls | at most 5 uA | 0.9325 uA | 0.6606 uA | 1.917 uA | 1.321 uA | 0.9164 uA |
| sum_margin | at least 0.15 V | 0.1609 V | 0.1932 V | 0.4475 V | 0.4835 V | 0.2766 V |
| trim_law | at most 1.0 units | 0.01175 units | 0.02964 units | 0.01086 units | 0.1613 units | 0.1738 units |
| trim_monotonic | at least 1 | 1 | 1 | 1 | 1 | 1 |
