# Peaking inductors 10% off

Each lumped inductor of the top level (lpk1 on RL1, lpk2 on RL2, the choke lpk5 on M5) was set
10% low and 10% high, its series resistor with it, and hg and lp ran at ss_hot and ff_cold on the
extracted core, from `bash benches/peaking.sh`. S21 and NF are the worst over 2 to 6 GHz at the
picked code; k and delta the worst over 0.1 to 20 GHz and all eight codes.

| inductor | factor | bench | corner | S21 (dB) | NF (dB) | k | delta |
|---|---|---|---|---|---|---|---|
| lpk1 | 0.9 | hg | ss_hot | 13.275 | 4.596 | 11.5942 | 0.6280 |
| lpk1 | 0.9 | hg | ff_cold | 15.330 | 3.351 | 7.9721 | 0.5829 |
| lpk1 | 0.9 | lp | ss_hot | 7.207 | 6.395 | 19.3002 | 0.7080 |
| lpk1 | 0.9 | lp | ff_cold | 11.524 | 4.361 | 14.0339 | 0.6685 |
| lpk1 | 1.0 | hg | ss_hot | 13.376 | 4.574 | 11.2655 | 0.6281 |
| lpk1 | 1.0 | hg | ff_cold | 15.440 | 3.329 | 7.7917 | 0.5829 |
| lpk1 | 1.0 | lp | ss_hot | 7.378 | 6.301 | 18.7472 | 0.7080 |
| lpk1 | 1.0 | lp | ff_cold | 11.609 | 4.325 | 13.5894 | 0.6685 |
| lpk1 | 1.1 | hg | ss_hot | 13.481 | 4.552 | 10.9966 | 0.6281 |
| lpk1 | 1.1 | hg | ff_cold | 15.555 | 3.306 | 7.6012 | 0.5830 |
| lpk1 | 1.1 | lp | ss_hot | 7.489 | 6.218 | 18.2338 | 0.7081 |
| lpk1 | 1.1 | lp | ff_cold | 11.697 | 4.308 | 13.2767 | 0.6685 |
| lpk2 | 0.9 | hg | ss_hot | 13.303 | 4.594 | 11.4147 | 0.6279 |
| lpk2 | 0.9 | hg | ff_cold | 15.343 | 3.350 | 7.8683 | 0.5827 |
| lpk2 | 0.9 | lp | ss_hot | 7.334 | 6.319 | 19.0891 | 0.7081 |
| lpk2 | 0.9 | lp | ff_cold | 11.535 | 4.342 | 13.8446 | 0.6685 |
| lpk2 | 1.0 | hg | ss_hot | 13.376 | 4.574 | 11.2655 | 0.6281 |
| lpk2 | 1.0 | hg | ff_cold | 15.440 | 3.329 | 7.7917 | 0.5829 |
| lpk2 | 1.0 | lp | ss_hot | 7.378 | 6.301 | 18.7472 | 0.7080 |
| lpk2 | 1.0 | lp | ff_cold | 11.609 | 4.325 | 13.5894 | 0.6685 |
| lpk2 | 1.1 | hg | ss_hot | 13.449 | 4.554 | 11.1811 | 0.6282 |
| lpk2 | 1.1 | hg | ff_cold | 15.537 | 3.308 | 7.7333 | 0.5831 |
| lpk2 | 1.1 | lp | ss_hot | 7.397 | 6.296 | 18.4566 | 0.7080 |
| lpk2 | 1.1 | lp | ff_cold | 11.683 | 4.309 | 13.4139 | 0.6686 |
| lpk5 | 0.9 | hg | ss_hot | 12.819 | 4.578 | 11.4217 | 0.6261 |
| lpk5 | 0.9 | hg | ff_cold | 14.871 | 3.331 | 7.8915 | 0.5809 |
| lpk5 | 0.9 | lp | ss_hot | 7.397 | 6.303 | 19.0498 | 0.7064 |
| lpk5 | 0.9 | lp | ff_cold | 11.017 | 4.330 | 13.7858 | 0.6667 |
| lpk5 | 1.0 | hg | ss_hot | 13.376 | 4.574 | 11.2655 | 0.6281 |
| lpk5 | 1.0 | hg | ff_cold | 15.440 | 3.329 | 7.7917 | 0.5829 |
| lpk5 | 1.0 | lp | ss_hot | 7.378 | 6.301 | 18.7472 | 0.7080 |
| lpk5 | 1.0 | lp | ff_cold | 11.609 | 4.325 | 13.5894 | 0.6685 |
| lpk5 | 1.1 | hg | ss_hot | 13.826 | 4.571 | 11.1386 | 0.6296 |
| lpk5 | 1.1 | hg | ff_cold | 15.899 | 3.327 | 7.6992 | 0.5846 |
| lpk5 | 1.1 | lp | ss_hot | 7.351 | 6.299 | 18.4849 | 0.7094 |
| lpk5 | 1.1 | lp | ff_cold | 11.786 | 4.322 | 13.4293 | 0.6700 |
