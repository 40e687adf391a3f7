* peak-null power-up, tone gain and mode change
.include ../top/peak_null.spice
* vdd comes from the corner; a .param here would override it.
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 10n {vdd})
iref vdd iref pwl(0 0 10n 50u)

* MODE AND CODE
* Tone run: HG at code 7 for the idle window, code 4 for the tone, then LP the same way.
* The settling runs below give these sources schedules of their own.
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

* TONE RUN
tran 10p 2520n

* IDLE RIPPLE
meas tran ripple_hg pp v(rfout) from=1350n to=1352n
meas tran ripple_lp pp v(rfout) from=2450n to=2452n
let idle_ripple_mv = max(ripple_hg, ripple_lp)*1e3

* TONE GAIN
meas tran swing_hg pp v(rfout) from=1405n to=1415n
meas tran swing_lp pp v(rfout) from=2505n to=2515n
let gain_hg_db = 20*log10(swing_hg/20m)
let gain_lp_db = 20*log10(swing_lp/20m)

* OUTPUT STEP AT THE MODE CHANGE
* RFOUT within 1% of the peak of its step after MODE goes low at 1420 ns
let output_size = abs(v(rfout))
meas tran step_peak max output_size from=1420n to=1700n
let error_step = output_size/step_peak
meas tran settled_step when error_step=0.01 cross=last from=1420n to=2460n
let mode_step_mv = step_peak*1e3
let settle_step_ns = (settled_step - 1420n)*1e9
print gain_hg_db gain_lp_db idle_ripple_mv mode_step_mv settle_step_ns

let supply_level = v(vdd)[length(v(vdd)) - 1]
set supply = "$&supply_level"
alter @vt1[sin] = [ 0 0 4G 1400n ]
alter @vt2[sin] = [ 0 0 4G 1415n ]
alter @vt3[sin] = [ 0 0 4G 2500n ]
alter @vt4[sin] = [ 0 0 4G 2515n ]

* SETTLING RUNS
* No tone. Each state is held 4 us, and its settled supply current is the mean over its last
* 0.4 us, many time constants of the slowest loop (vb5's replica) after the step. The pins
* step MODE with the largest CODE step each way: HG at code 7 from power-up, LP at code 0 at
* 4.01 us, HG at code 7 at 8.01 us. A 1 ns step limit holds the bias loops; the tone run keeps
* the RF figures.
alter @vmode[pwl] = [ 0 0 10n $supply 4010n $supply 4011n 0 8010n 0 8011n $supply ]
alter @vc0[pwl] = [ 0 0 10n $supply 4010n $supply 4011n 0 8010n 0 8011n $supply ]
alter @vc1[pwl] = [ 0 0 10n $supply 4010n $supply 4011n 0 8010n 0 8011n $supply ]
alter @vc2[pwl] = [ 0 0 10n $supply 4010n $supply 4011n 0 8010n 0 8011n $supply ]
tran 1n 12010n 0 1n

let supply_power = -i(vdd)*v(vdd)
meas tran power_hg avg supply_power from=3610n to=4010n
meas tran idd_hg avg i(vdd) from=3610n to=4010n
meas tran idd_lp_code0 avg i(vdd) from=7610n to=8010n
meas tran idd_hg_again avg i(vdd) from=11610n to=12010n
meas tran early_hg avg i(vdd) from=3210n to=3610n
meas tran early_lp_code0 avg i(vdd) from=7210n to=7610n
meas tran early_hg_again avg i(vdd) from=11210n to=11610n
let error_up = abs(i(vdd)/idd_hg - 1)
let error_to_lp = abs(i(vdd)/idd_lp_code0 - 1)
let error_to_hg = abs(i(vdd)/idd_hg_again - 1)
meas tran settled_up when error_up=0.01 cross=last from=10n to=4010n
meas tran settled_to_lp when error_to_lp=0.01 cross=last from=4010n to=8010n
meas tran settled_to_hg when error_to_hg=0.01 cross=last from=8010n to=12010n
let power_hg_mw = power_hg*1e3
let settle_up_hg_ns = (settled_up - 10n)*1e9
let settle_hg_to_lp_ns = (settled_to_lp - 4010n)*1e9
let settle_lp_to_hg_ns = (settled_to_hg - 8010n)*1e9
let drift_hg = abs(early_hg/idd_hg - 1)
let drift_lp = abs(early_lp_code0/idd_lp_code0 - 1)
let drift_again = abs(early_hg_again/idd_hg_again - 1)
let drift_modes = max(max(drift_hg, drift_lp), drift_again)
set drift_modes = "$&drift_modes"
print power_hg_mw settle_up_hg_ns settle_hg_to_lp_ns settle_lp_to_hg_ns

* LP at code 7 from power-up
alter @vmode[pwl] = [ 0 0 ]
alter @vc0[pwl] = [ 0 0 10n $supply ]
alter @vc1[pwl] = [ 0 0 10n $supply ]
alter @vc2[pwl] = [ 0 0 10n $supply ]
tran 1n 4010n 0 1n

let supply_power = -i(vdd)*v(vdd)
meas tran power_lp avg supply_power from=3610n to=4010n
meas tran idd_lp avg i(vdd) from=3610n to=4010n
meas tran early_lp avg i(vdd) from=3210n to=3610n
let error_up_lp = abs(i(vdd)/idd_lp - 1)
meas tran settled_up_lp when error_up_lp=0.01 cross=last from=10n to=4010n
let power_lp_mw = power_lp*1e3
let settle_up_lp_ns = (settled_up_lp - 10n)*1e9
* Drift of each settled current over the 0.4 us before its window, worst of the four states
let reference_drift_pct = max(abs(early_lp/idd_lp - 1), $drift_modes)*100
print power_lp_mw settle_up_lp_ns reference_drift_pct
.endc
.end
