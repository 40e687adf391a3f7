* lna_buf gain into 50 ohm, fed from the summing-node impedance
.include ../../top/peak_null.spice
.param vdd=1.2 modelevel=1

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode mode 0 {modelevel*vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 {vdd}
xbias iref mode modeb vbpt vb1 vb3 vb5 vdd 0 lna_bias

* The summing node drives the buffer from about 1/(gm3a + gm3b), 30 ohm in HG.
vin nin 0 dc 0 ac 1
rin nin sum 30
xbuf sum out ld5 vb5 vdd 0 lna_buf
lpk5 vdd npk5 4n
rpk5 npk5 ld5 10.1
cpadout out 0 100f
rload out 0 50

.control
op
let d5_hg_v = v(xbuf.d5)
print d5_hg_v
ac lin 3 2G 6G
let gain = db(v(out)/v(sum))
meas ac buf_hg_2g_db find gain at=2G
meas ac buf_hg_6g_db find gain at=6G
alterparam modelevel=0
reset
op
let d5_lp_v = v(xbuf.d5)
print d5_lp_v
ac lin 3 2G 6G
let gain = db(v(out)/v(sum))
meas ac buf_lp_2g_db find gain at=2G
meas ac buf_lp_6g_db find gain at=6G
.endc
.end
