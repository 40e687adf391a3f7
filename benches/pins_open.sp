* peak-null power-up with MODE and CODE left open
.include ../top/peak_null.spice
* vdd comes from the corner; a .param here would override it.
.options method=gear reltol=1e-4

vdd vdd 0 pwl(0 0 10n {vdd})
iref vdd iref pwl(0 0 10n 50u)

* MODE, CODE0, CODE1 and CODE2 carry only their pad capacitance.
cmode mode 0 100f
ccode0 code0 0 100f
ccode1 code1 0 100f
ccode2 code2 0 100f

xdut rfin rfout vdd 0 iref mode code0 code1 code2 peak_null
rsource rfin 0 50
cpadin rfin 0 100f
cpadout rfout 0 100f
rload rfout 0 50

.tran 100p 300n
.meas tran vmode find v(mode) at=290n
.meas tran vcode0 find v(code0) at=290n
.meas tran vcode1 find v(code1) at=290n
.meas tran vcode2 find v(code2) at=290n
.meas tran open_mode param='vmode > vdd/2 ? 1 : 0'
.meas tran open_code param='(vcode2 > vdd/2 ? 4 : 0) + (vcode1 > vdd/2 ? 2 : 0) + (vcode0 > vdd/2 ? 1 : 0)'
.meas tran open_margin_v param='min(min(vmode, vcode2) - vdd/2, vdd/2 - max(vcode1, vcode0))'
.end
