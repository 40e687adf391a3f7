* lna_cg input admittance with its boost and loads
.include ../../top/peak_null.spice
.param vdd=1.2

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode mode 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 {vdd}

* The input is driven by an ideal source in place of Ls, so the admittance seen
* at x is that of the part alone (pad included).
vx x 0 dc 0 ac 1
cpadin x 0 100f
xcg x d1 d2 vb1 vdd 0 lna_cg
xcs x d2 ld2 itrim modeb vdd 0 lna_cs
xsum d1 d2 sum vb3 vdd 0 lna_sum
xtrim vbpt code0 code1 code2 itrim vdd 0 lna_trim
xbias iref mode modeb vbpt vb1 vb3 vb5 vdd 0 lna_bias
rpk2 ld2 vdd 15.1
xbuf sum out ld5 vb5 vdd 0 lna_buf
rpk5 ld5 vdd 10.1
rload out 0 50

.control
op
let d1_v = v(d1)
print d1_v
ac lin 3 2G 6G
let yin = -i(vx)
let gx = real(yin)
let cx = imag(yin)/(2*pi*frequency)
meas ac gx_2g_ms find gx at=2G
meas ac gx_4g_ms find gx at=4G
meas ac gx_6g_ms find gx at=6G
meas ac cx_4g_pf find cx at=4G
let gx_min_ms = min(gx_2g_ms, min(gx_4g_ms, gx_6g_ms))*1e3
let cx_pf = cx_4g_pf*1e12
print gx_min_ms cx_pf
.endc
.end
