* peak-null power-up, tone gain and mode change
.include ../top/peak_null.spice
* vdd comes from the corner; a .param here would override it.
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 10n {vdd})
iref vdd iref pwl(0 0 10n 50u)

* MODE AND CODE
* HG at code 7 for the idle window, code 4 for the tone, then LP the same way. The bias
* takes up to about 1 us to settle after power-up and 0.8 us after the mode change, so the
* idle windows open 1.29 us and 0.98 us after their steps.
vmode nmode 0 pwl(0 0 10n {vdd} 1420n {vdd} 1421n 0)
rmode nmode mode 1k
vc0 nc0 0 pwl(0 0 10n {vdd} 1360n {vdd} 1361n 0 1420n 0 1421n {vdd} 2460n {vdd} 2461n 0)
rc0 nc0 code0 1k
vc1 nc1 0 pwl(0 0 10n {vdd} 1360n {vdd} 1361n 0 1420n 0 1421n {vdd} 2460n {vdd} 2461n 0)
rc1 nc1 code1 1k
vc2 nc2 0 pwl(0 0 10n {vdd})
rc2 nc2 code2 1k

* TONE
* -30 dBm available at 4 GHz, 15 ns bursts. The second source starts exactly 60 periods later
* in antiphase, so the pair adds to zero after the burst.
vt1 src n1 sin(0 20m 4G 1400n)
vt2 n1 n2 sin(0 -20m 4G 1415n)
vt3 n2 n3 sin(0 20m 4G 2500n)
vt4 n3 0 sin(0 -20m 4G 2515n)
rsource src rfin 50
cpadin rfin 0 100f

* PART
xdut rfin rfout vdd 0 iref mode code0 code1 code2 peak_null
cpadout rfout 0 100f
rload rfout 0 50

.control
set num_threads=1
tran 10p 2520n

* IDLE POWER AND RIPPLE
let supply_power = -i(vdd)*v(vdd)
meas tran idd_hg avg i(vdd) from=1300n to=1360n
meas tran idd_lp avg i(vdd) from=2400n to=2460n
meas tran power_hg avg supply_power from=1300n to=1360n
meas tran power_lp avg supply_power from=2400n to=2460n
meas tran ripple_hg pp v(rfout) from=1350n to=1352n
meas tran ripple_lp pp v(rfout) from=2450n to=2452n
let power_hg_mw = power_hg*1e3
let power_lp_mw = power_lp*1e3
let idle_ripple_mv = max(ripple_hg, ripple_lp)*1e3

* TONE GAIN
meas tran swing_hg pp v(rfout) from=1405n to=1415n
meas tran swing_lp pp v(rfout) from=2505n to=2515n
let gain_hg_db = 20*log10(swing_hg/20m)
let gain_lp_db = 20*log10(swing_lp/20m)

* SETTLING
* Power-up: supply current within 1% of the HG idle current, from the end of the ramp.
* Mode change at 1420 ns: supply current within 1% of the LP idle current, and RFOUT within 1%
* of the peak of its step, whichever comes last.
let error_up = abs(i(vdd)/idd_hg - 1)
meas tran settled_up when error_up=0.01 cross=last from=10n to=1360n
let output_size = abs(v(rfout))
meas tran step_peak max output_size from=1420n to=1700n
let error_mode_i = abs(i(vdd)/idd_lp - 1)
let error_mode_v = output_size/step_peak
meas tran settled_mode_i when error_mode_i=0.01 cross=last from=1420n to=2460n
meas tran settled_mode_v when error_mode_v=0.01 cross=last from=1420n to=2460n
let settle_up_ns = (settled_up - 10n)*1e9
let settle_mode_ns = (max(settled_mode_i, settled_mode_v) - 1420n)*1e9
let mode_step_mv = step_peak*1e3
print power_hg_mw power_lp_mw gain_hg_db gain_lp_db idle_ripple_mv
print settle_up_ns settle_mode_ns mode_step_mv
.endc
.end
