* lna_sum weights and headroom, fed through the d1 and d2 loads, loaded by the buffer
.include ../../top/peak_null.spice
.param vdd=1.2 a1=1 a2=0

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode mode 0 {vdd}
vc0 code0 0 {vdd}
vc1 code1 0 {vdd}
vc2 code2 0 {vdd}
xbias iref mode modeb vbpt vb1 vb3 vb5 vdd 0 lna_bias

* d1 and d2 sit at their HG levels and are fed through RL1 and RL2.
vd1 nd1 0 dc {vdd-0.2} ac {a1}
rd1 nd1 d1 260
vd2 nd2 0 dc {vdd-0.55} ac {a2}
rd2 nd2 d2 115
xsum d1 d2 sum vb3 vdd 0 lna_sum
xbuf sum out ld5 vb5 vdd 0 lna_buf
rpk5 ld5 vdd 10.1
rload out 0 50

.control
op
let sum_v = v(sum)
let m3b_margin_v = v(sum) - @n.xsum.xm3b.nsg13_lv_nmos[vdss]
print sum_v m3b_margin_v
ac lin 3 2G 6G
let w1 = mag(v(sum)/v(d1))
meas ac w1_4g find w1 at=4G
alterparam a1=0
alterparam a2=1
reset
ac lin 3 2G 6G
let w2 = mag(v(sum)/v(d2))
meas ac w2_4g find w2 at=4G
.endc
.end
