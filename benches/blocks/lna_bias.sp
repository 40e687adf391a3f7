* lna_bias block testbench
.param vdd=1.2

* SUPPLY, REFERENCE AND MODE
Vsup vdd 0 dc {vdd} pwl(0 0 10n {vdd})
Iref vdd iref dc 50u
Vmode mode_drive 0 dc {vdd} pwl(0 0 10n {vdd})
Rmode mode_drive mode 1k

xbias iref mode modeb vbpt vb1 vb3 vb5 vdd 0 lna_bias

* The code pins stay open, so the pulls in lna_trim select code 4.
xtrim vbpt code0 code1 code2 itrim vdd 0 lna_trim

* M2R STAND-IN
Vtrim itrim itrim_sense 0
XM2R itrim_sense itrim_sense 0 0 sg13_lv_nmos w=7.2u l=0.13u ng=2 m=1

* GATE FEEDS AND COUPLING CAPS
XRFEED1 vb1 gate1 0 rppd w=1e-6 l=38.8e-6 m=1 b=0
XRFEED3 vb3 gate3 0 rppd w=1e-6 l=38.8e-6 m=1 b=0
XRFEED5 vb5 gate5 0 rppd w=1e-6 l=38.8e-6 m=1 b=0
XCC1 gate1 0 cap_cmim w=44.7e-6 l=44.7e-6 m=1
XCC3 gate3 0 cap_cmim w=44.7e-6 l=44.7e-6 m=1
XCC5 gate5 0 cap_cmim w=44.7e-6 l=44.7e-6 m=1

* SIGNAL DEVICES
* The drains follow vdd with the drops they have at tt, as resistor loads would.
XM1 drain1 gate1 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 m=1
XM3B drain3 gate3 0 0 sg13_lv_nmos w=80u l=0.13u ng=16 m=1
XM5 drain5 gate5 0 0 sg13_lv_nmos w=120u l=0.13u ng=24 m=1
Vdrain1 drain1 0 dc {vdd-0.2} pwl(0 0 10n {vdd-0.2})
Vdrain3 drain3 0 dc {vdd-0.67} pwl(0 0 10n {vdd-0.67})
Vdrain5 drain5 0 dc {vdd-0.31} pwl(0 0 10n {vdd-0.31})

.control
set num_threads=1

* HIGH GAIN
op
let i1_hg_ua = -i(Vdrain1)*1e6
let i3_hg_ua = -i(Vdrain3)*1e6
let i5_hg_ua = -i(Vdrain5)*1e6
let itrim_hg_ua = i(Vtrim)*1e6
let ibias_hg_ua = -(i(Vsup) + i(Vtrim))*1e6
let vds_m1r = v(xbias.drain1)
let vds_m3r = v(vb3)
let vds_m5r = v(xbias.drain5)
let vd_m1 = v(drain1)
let vd_m3b = v(drain3)
let vd_m5 = v(drain5)
let dvds_m1r = vds_m1r - vd_m1
let dvds_m3r = vds_m3r - vd_m3b
let dvds_m5r = vds_m5r - vd_m5
print i1_hg_ua i3_hg_ua i5_hg_ua itrim_hg_ua ibias_hg_ua
print vds_m1r vd_m1 dvds_m1r
print vds_m3r vd_m3b dvds_m3r
print vds_m5r vd_m5 dvds_m5r
let replica_m1_v = abs(dvds_m1r)
let replica_m5_v = abs(dvds_m5r)
print replica_m1_v replica_m5_v

* LOW POWER
alter Vmode dc=0
op
let i1_lp_ua = -i(Vdrain1)*1e6
let i3_lp_ua = -i(Vdrain3)*1e6
let i5_lp_ua = -i(Vdrain5)*1e6
let itrim_lp_ua = i(Vtrim)*1e6
let ibias_lp_ua = -(i(Vsup) + i(Vtrim))*1e6
print i1_lp_ua i3_lp_ua i5_lp_ua itrim_lp_ua ibias_lp_ua

* POWER-UP IN HIGH GAIN
* Settled means every bias output within 1 % of its value at 1 us.
tran 0.2n 1u
let last = length(time) - 1
let error_vb1 = abs(v(vb1)/v(vb1)[last] - 1)
let error_vb3 = abs(v(vb3)/v(vb3)[last] - 1)
let error_vb5 = abs(v(vb5)/v(vb5)[last] - 1)
let error_vbpt = abs(v(vbpt)/v(vbpt)[last] - 1)
let error_itrim = abs(i(Vtrim)/i(Vtrim)[last] - 1)
meas tran settle_vb1 when error_vb1=0.01 cross=last
meas tran settle_vb3 when error_vb3=0.01 cross=last
meas tran settle_vb5 when error_vb5=0.01 cross=last
meas tran settle_vbpt when error_vbpt=0.01 cross=last
meas tran settle_itrim when error_itrim=0.01 cross=last
let settle_ns = 1e9*max(max(max(settle_vb1, settle_vb3), max(settle_vb5, settle_vbpt)), settle_itrim)
print settle_ns
.endc
.end
