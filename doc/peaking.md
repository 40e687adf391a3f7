# Peaking inductors 10% off

Each lumped inductor of the top level (lpk1 on RL1, lpk2 on RL2, the choke lpk5 on M5) was set
10% low and 10% high, its series resistor with it, and hg and lp ran at ss_hot and ff_cold on the
schematic, from `bash benches/peaking.sh`. S21 and NF are the worst over 2 to 6 GHz at the
picked code; k and delta the worst over 0.1 to 20 GHz and all eight codes.

| inductor | factor | bench | corner | S21 (dB) | NF (dB) | k | delta |
|---|---|---|---|---|---|---|---|
| lpk1 | 0.9 | hg | ss_hot | 13.605 | 4.619 | 11.8335 | 0.6164 |
| lpk1 | 0.9 | hg | ff_cold | 15.042 | 3.797 | 8.2697 | 0.5752 |
| lpk1 | 0.9 | lp | ss_hot | 8.463 | 6.060 | 17.3795 | 0.6900 |
| lpk1 | 0.9 | lp | ff_cold | 12.434 | 4.313 | 12.9247 | 0.6525 |
| lpk1 | 1.0 | hg | ss_hot | 13.663 | 4.606 | 11.2355 | 0.6165 |
| lpk1 | 1.0 | hg | ff_cold | 15.365 | 3.592 | 7.8131 | 0.5753 |
| lpk1 | 1.0 | lp | ss_hot | 8.664 | 5.997 | 16.8398 | 0.6900 |
| lpk1 | 1.0 | lp | ff_cold | 12.680 | 4.304 | 12.4815 | 0.6526 |
| lpk1 | 1.1 | hg | ss_hot | 13.724 | 4.593 | 10.7908 | 0.6166 |
| lpk1 | 1.1 | hg | ff_cold | 15.713 | 3.365 | 7.4914 | 0.5755 |
| lpk1 | 1.1 | lp | ss_hot | 8.864 | 5.932 | 16.3349 | 0.6901 |
| lpk1 | 1.1 | lp | ff_cold | 12.886 | 4.294 | 12.1009 | 0.6527 |
| lpk2 | 0.9 | hg | ss_hot | 13.592 | 4.625 | 11.2626 | 0.6164 |
| lpk2 | 0.9 | hg | ff_cold | 15.372 | 3.535 | 7.7791 | 0.5751 |
| lpk2 | 0.9 | lp | ss_hot | 8.580 | 6.030 | 17.1768 | 0.6901 |
| lpk2 | 0.9 | lp | ff_cold | 12.589 | 4.319 | 12.7000 | 0.6525 |
| lpk2 | 1.0 | hg | ss_hot | 13.663 | 4.606 | 11.2355 | 0.6165 |
| lpk2 | 1.0 | hg | ff_cold | 15.365 | 3.592 | 7.8131 | 0.5753 |
| lpk2 | 1.0 | lp | ss_hot | 8.664 | 5.997 | 16.8398 | 0.6900 |
| lpk2 | 1.0 | lp | ff_cold | 12.680 | 4.304 | 12.4815 | 0.6526 |
| lpk2 | 1.1 | hg | ss_hot | 13.736 | 4.587 | 11.2748 | 0.6167 |
| lpk2 | 1.1 | hg | ff_cold | 15.349 | 3.658 | 7.8811 | 0.5756 |
| lpk2 | 1.1 | lp | ss_hot | 8.724 | 5.975 | 16.5673 | 0.6900 |
| lpk2 | 1.1 | lp | ff_cold | 12.741 | 4.289 | 12.3462 | 0.6527 |
| lpk5 | 0.9 | hg | ss_hot | 13.235 | 4.610 | 11.3400 | 0.6150 |
| lpk5 | 0.9 | hg | ff_cold | 14.931 | 3.594 | 7.8788 | 0.5738 |
| lpk5 | 0.9 | lp | ss_hot | 8.705 | 5.998 | 17.0351 | 0.6887 |
| lpk5 | 0.9 | lp | ff_cold | 12.386 | 4.307 | 12.5940 | 0.6511 |
| lpk5 | 1.0 | hg | ss_hot | 13.663 | 4.606 | 11.2355 | 0.6165 |
| lpk5 | 1.0 | hg | ff_cold | 15.365 | 3.592 | 7.8131 | 0.5753 |
| lpk5 | 1.0 | lp | ss_hot | 8.664 | 5.997 | 16.8398 | 0.6900 |
| lpk5 | 1.0 | lp | ff_cold | 12.680 | 4.304 | 12.4815 | 0.6526 |
| lpk5 | 1.1 | hg | ss_hot | 13.996 | 4.603 | 11.1510 | 0.6177 |
| lpk5 | 1.1 | hg | ff_cold | 15.700 | 3.590 | 7.7598 | 0.5766 |
| lpk5 | 1.1 | lp | ss_hot | 8.624 | 5.996 | 16.6809 | 0.6911 |
| lpk5 | 1.1 | lp | ff_cold | 12.634 | 4.301 | 12.3899 | 0.6538 |
