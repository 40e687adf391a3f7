* lna_trim code pulls and open pins, in the drawn core
.param rdrive=1e12

Vsup vdd 0 {vdd}

* VBPT AS IN HIGH GAIN
* Six units as a diode at 6 IU stand in for the vbpt source in lna_bias.
Ibias vbpt 0 10.7u
XMVBPT vbpt vbpt vdd vdd sg13_lv_pmos w=24u l=1u ng=6 m=1

* CORE
* The trim row is drawn inside the core. Its RF stages sit unbiased here, M1's source on the
* resistance of Ls and the summing node on a high resistance.
xcore x ld1 ld2 0 0 d2r modeb sum 0 vbpt code0 code1 code2 itrim vdd 0 lna_core
rx x 0 21.1
vld1 ld1 0 {vdd}
vld2 ld2 0 {vdd}
vmodeb modeb 0 {vdd}
rsum sum 0 1meg

* CODE DRIVERS
* At rdrive=1e12 the pins are open and the pulls set code 4. At 1 kohm every
* pin is driven against its pull, which gives code 3.
Vcode0 code0_drive 0 {vdd}
Rcode0 code0_drive code0 {rdrive}
Vcode1 code1_drive 0 {vdd}
Rcode1 code1_drive code1 {rdrive}
Vcode2 code2_drive 0 0
Rcode2 code2_drive code2 {rdrive}

* ITRIM DIODE STAND-IN
* A copy of MDIODE2 in lna_bias.
Vtrim itrim itrim_sense 0
XMDIODE2 itrim_sense itrim_sense 0 0 sg13_lv_nmos w=90u l=16u ng=15 m=1

.control
set num_threads=1

* OPEN PINS
let itrim_open = vector(1)
op
let code0_open_v = v(code0)
let code1_open_v = v(code1)
let code2_open_v = v(code2)
let itrim_open[0] = i(Vtrim)
let itrim_open_ua = itrim_open*1e6
let unit_vds_open = v(vdd) - v(xcore.drain18)
print code0_open_v code1_open_v code2_open_v itrim_open_ua unit_vds_open

* PINS DRIVEN AGAINST THEIR PULLS
alterparam rdrive = 1k
reset
op
let pull_code0_ua = -i(Vcode0)*1e6
let pull_code1_ua = -i(Vcode1)*1e6
let pull_code2_ua = i(Vcode2)*1e6
let itrim_code3_ua = i(Vtrim)*1e6
let iu_ua = (itrim_open - i(Vtrim))*1e6/2
print pull_code0_ua pull_code1_ua pull_code2_ua itrim_code3_ua iu_ua
let pull_max_ua = max(max(pull_code0_ua, pull_code1_ua), pull_code2_ua)
print pull_max_ua
.endc
.end
