* peak-null two-tone test at 4.00 and 4.08 GHz
.include ../top/peak_null.spice
* vdd comes from the corner; a .param here would override it.
.options method=gear reltol=1e-4

* SUPPLY, REFERENCE, PINS
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode nmode 0 {vdd}
rmode nmode mode 1k
vc0 nc0 0 0
rc0 nc0 code0 1k
vc1 nc1 0 0
rc1 nc1 code1 1k
vc2 nc2 0 {vdd}
rc2 nc2 code2 1k

* TONES
* -30 dBm available each. The record from 20 ns to 70 ns holds whole periods of the 80 MHz spacing.
vt1 src n1 sin(0 20m 4.00G)
vt2 n1 0 sin(0 20m 4.08G)
rsource src rfin 50
cpadin rfin 0 100f

* PART
xdut rfin rfout vdd 0 iref mode code0 code1 code2 peak_null
cpadout rfout 0 100f
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
tran 1p 70n 20n 1p
wrdata iip3_out.txt v(rfout)
.endc
.end
