# Peaking inductors 10% off

Each lumped inductor of the top level (lpk1 on RL1, lpk2 on RL2, the choke lpk5 on M5) was set
10% low and 10% high, its series resistor with it, and hg and lp ran at ss_hot and ff_cold on the
extracted core, from `bash benches/peaking.sh`. S21 and NF are the worst over 2 to 6 GHz at the
picked code; k and delta the worst over 0.1 to 20 GHz and all eight codes.

| inductor | factor | bench | corner | S21 (dB) | NF (dB) | k | delta |
|---|---|---|---|---|---|---|---|
| lpk1 | 0.9 | hg | ss_hot | 12.579 | 4.621 | 11.8458 | 0.6362 |
| lpk1 | 0.9 | hg | ff_cold | 14.619 | 3.370 | 8.1547 | 0.5917 |
| lpk1 | 0.9 | lp | ss_hot | 7.207 | 6.395 | 19.3009 | 0.7080 |
| lpk1 | 0.9 | lp | ff_cold | 11.524 | 4.361 | 14.0350 | 0.6685 |
| lpk1 | 1.0 | hg | ss_hot | 12.680 | 4.599 | 11.5040 | 0.6362 |
| lpk1 | 1.0 | hg | ff_cold | 14.728 | 3.348 | 7.9667 | 0.5918 |
| lpk1 | 1.0 | lp | ss_hot | 7.378 | 6.301 | 18.7477 | 0.7080 |
| lpk1 | 1.0 | lp | ff_cold | 11.609 | 4.325 | 13.5905 | 0.6685 |
| lpk1 | 1.1 | hg | ss_hot | 12.785 | 4.576 | 11.2485 | 0.6362 |
| lpk1 | 1.1 | hg | ff_cold | 14.843 | 3.325 | 7.7826 | 0.5919 |
| lpk1 | 1.1 | lp | ss_hot | 7.489 | 6.218 | 18.2345 | 0.7081 |
| lpk1 | 1.1 | lp | ff_cold | 11.697 | 4.308 | 13.2778 | 0.6685 |
| lpk2 | 0.9 | hg | ss_hot | 12.607 | 4.619 | 11.6554 | 0.6361 |
| lpk2 | 0.9 | hg | ff_cold | 14.631 | 3.370 | 8.0425 | 0.5916 |
| lpk2 | 0.9 | lp | ss_hot | 7.334 | 6.319 | 19.0896 | 0.7081 |
| lpk2 | 0.9 | lp | ff_cold | 11.535 | 4.342 | 13.8457 | 0.6685 |
| lpk2 | 1.0 | hg | ss_hot | 12.680 | 4.599 | 11.5040 | 0.6362 |
| lpk2 | 1.0 | hg | ff_cold | 14.728 | 3.348 | 7.9667 | 0.5918 |
| lpk2 | 1.0 | lp | ss_hot | 7.378 | 6.301 | 18.7477 | 0.7080 |
| lpk2 | 1.0 | lp | ff_cold | 11.609 | 4.325 | 13.5905 | 0.6685 |
| lpk2 | 1.1 | hg | ss_hot | 12.753 | 4.579 | 11.4187 | 0.6363 |
| lpk2 | 1.1 | hg | ff_cold | 14.825 | 3.326 | 7.9237 | 0.5920 |
| lpk2 | 1.1 | lp | ss_hot | 7.397 | 6.296 | 18.4573 | 0.7080 |
| lpk2 | 1.1 | lp | ff_cold | 11.683 | 4.309 | 13.4150 | 0.6686 |
| lpk5 | 0.9 | hg | ss_hot | 12.118 | 4.604 | 11.6745 | 0.6343 |
| lpk5 | 0.9 | hg | ff_cold | 14.153 | 3.350 | 8.0737 | 0.5898 |
| lpk5 | 0.9 | lp | ss_hot | 7.397 | 6.303 | 19.0503 | 0.7064 |
| lpk5 | 0.9 | lp | ff_cold | 11.017 | 4.330 | 13.7869 | 0.6667 |
| lpk5 | 1.0 | hg | ss_hot | 12.680 | 4.599 | 11.5040 | 0.6362 |
| lpk5 | 1.0 | hg | ff_cold | 14.728 | 3.348 | 7.9667 | 0.5918 |
| lpk5 | 1.0 | lp | ss_hot | 7.378 | 6.301 | 18.7477 | 0.7080 |
| lpk5 | 1.0 | lp | ff_cold | 11.609 | 4.325 | 13.5905 | 0.6685 |
| lpk5 | 1.1 | hg | ss_hot | 13.134 | 4.595 | 11.3653 | 0.6377 |
| lpk5 | 1.1 | hg | ff_cold | 15.193 | 3.345 | 7.8796 | 0.5934 |
| lpk5 | 1.1 | lp | ss_hot | 7.351 | 6.299 | 18.4857 | 0.7094 |
| lpk5 | 1.1 | lp | ff_cold | 11.786 | 4.322 | 13.4304 | 0.6700 |
