* peak-null top level

.subckt peak_null rfin rfout vdd vss iref mode code0 code1 code2

* CORE
* The drawn leaf: input, cancelling and summing stages with the trim DAC.
xcore rfin ld1 ld2 vb1 vb2 d2r modeb sum vb3 vbpt code0 code1 code2 itrim vdd vss lna_core

* BUFFER AND BIAS
xbuf sum rfout ld5 vb5 vdd vss lna_buf
xbias iref mode itrim d2r modeb vbpt vb2 vb1 vb3 vb5 vdd vss lna_bias

* INDUCTORS
* Lumped, outside the drawn core. Each has Q = 10 at 4 GHz, so R = 2 pi 4 GHz L / 10.
ls rfin nls 8.4n
rls nls vss 21.1
lpk1 vdd npk1 3.75n               ;# raised from 2.5 nH for the extracted d1 and sum loads
rpk1 npk1 ld1 9.42
lpk2 vdd npk2 3n
rpk2 npk2 ld2 7.5
lpk5 vdd npk5 3.2n                ;# lowered from 4 nH for LP gain at 6 GHz
rpk5 npk5 ld5 8.04

.ends peak_null
