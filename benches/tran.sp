* peak-null power-up, tone gain and mode change
.include ../top/peak_null.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 10n {vdd})
iref vdd iref pwl(0 0 10n 50u)

* MODE AND CODE
* HG at code 7 for the idle window, code 4 for the tone, then LP the same way. The bias
* settles in about 300 ns after power-up and after the mode change, so each idle window
* starts at least 380 ns after its step.
vmode nmode 0 pwl(0 0 10n {vdd} 520n {vdd} 521n 0)
rmode nmode mode 1k
vc0 nc0 0 pwl(0 0 10n {vdd} 460n {vdd} 461n 0 520n 0 521n {vdd} 960n {vdd} 961n 0)
rc0 nc0 code0 1k
vc1 nc1 0 pwl(0 0 10n {vdd} 460n {vdd} 461n 0 520n 0 521n {vdd} 960n {vdd} 961n 0)
rc1 nc1 code1 1k
vc2 nc2 0 pwl(0 0 10n {vdd})
rc2 nc2 code2 1k

* TONE
* -30 dBm available at 4 GHz, 15 ns bursts. The second source starts exactly 60 periods later
* in antiphase, so the pair adds to zero after the burst.
vt1 src n1 sin(0 20m 4G 500n)
vt2 n1 n2 sin(0 -20m 4G 515n)
vt3 n2 n3 sin(0 20m 4G 1000n)
vt4 n3 0 sin(0 -20m 4G 1015n)
rsource src rfin 50
cpadin rfin 0 100f

* PART
xdut rfin rfout vdd 0 iref mode code0 code1 code2 peak_null
cpadout rfout 0 100f
rload rfout 0 50

.tran 10p 1020n
.meas tran idd_hg avg i(vdd) from=400n to=460n
.meas tran idd_lp avg i(vdd) from=900n to=960n
.meas tran ripple_hg pp v(rfout) from=450n to=452n
.meas tran ripple_lp pp v(rfout) from=950n to=952n
.meas tran swing_hg pp v(rfout) from=505n to=515n
.meas tran swing_lp pp v(rfout) from=1005n to=1015n
.meas tran power_hg_mw param='-idd_hg*vdd*1e3'
.meas tran power_lp_mw param='-idd_lp*vdd*1e3'
.meas tran gain_hg_db param='20*log10(swing_hg/20m)'
.meas tran gain_lp_db param='20*log10(swing_lp/20m)'
.meas tran idle_ripple_mv param='max(ripple_hg,ripple_lp)*1e3'
.end
