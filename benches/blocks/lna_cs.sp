* lna_cs gain A, mirror ratio and replica drain in both modes
.include ../../top/peak_null.spice
.param vdd=1.2 modelevel=1

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode mode 0 {modelevel*vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 {vdd}

vx x 0 dc 0 ac 1
xcs x d2 ld2 itrim modeb vdd 0 lna_cs
xcg x d1 d2 vb1 vdd 0 lna_cg
xsum d1 d2 sum vb3 vdd 0 lna_sum
xtrim vbpt code0 code1 code2 itrim_out vdd 0 lna_trim
vamtrim itrim_out itrim 0
xbias iref mode modeb vbpt vb1 vb3 vb5 vdd 0 lna_bias
vamd2 vdd nam2 0
lpk2 nam2 npk2 6n
rpk2 npk2 ld2 15.1
xbuf sum out ld5 vb5 vdd 0 lna_buf
rpk5 ld5 vdd 10.1
rload out 0 50

.control
op
let mirror_hg = i(vamd2)/i(vamtrim)
let replica_error_hg_v = abs(v(d2) - v(itrim))
let d2_hg_v = v(d2)
print mirror_hg replica_error_hg_v d2_hg_v
ac lin 3 2G 6G
let av = mag(v(d2)/v(x))
meas ac a_hg_2g find av at=2G
meas ac a_hg_4g find av at=4G
meas ac a_hg_6g find av at=6G
alterparam modelevel=0
reset
op
let mirror_lp = i(vamd2)/i(vamtrim)
let replica_error_lp_v = abs(v(d2) - v(itrim))
let d2_lp_v = v(d2)
print mirror_lp replica_error_lp_v d2_lp_v
ac lin 3 2G 6G
let av = mag(v(d2)/v(x))
meas ac a_lp_2g find av at=2G
meas ac a_lp_4g find av at=4G
meas ac a_lp_6g find av at=6G
.endc
.end
