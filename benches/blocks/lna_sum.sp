* lna_sum weights and M3b headroom in the whole amplifier, HG, code 7
.include ../../top/peak_null.spice
.param ain=1 atest=0

* SUPPLY, REFERENCE, PINS
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode mode 0 {vdd}
vc0 code0 0 {vdd}
vc1 code1 0 {vdd}
vc2 code2 0 {vdd}

* SOURCE AND LOAD
* The tone is -30 dBm available from 50 ohm (20 mV peak open circuit), on from 1 ns.
vin src 0 dc 0 ac {ain} sin(0 20m 4G 1n)
rsource src rfin 50
cpadin rfin 0 100f
xdut rfin rfout vdd 0 iref mode code0 code1 code2 peak_null
cpadout rfout 0 100f
rload rfout 0 50

* TEST CURRENT ACROSS M1
itest xdut.d1 rfin dc 0 ac {atest}

.control
save v(xdut.d1) v(xdut.d2) v(xdut.sum) @n.xdut.xsum.xm3b.nsg13_lv_nmos[vds] @n.xdut.xsum.xm3b.nsg13_lv_nmos[vdss] @n.xdut.xsum.xm3b.nsg13_lv_nmos[ids] @n.xdut.xcg.xm1.nsg13_lv_nmos[ids]

* IDLE
op
let m3b_margin_idle_v = @n.xdut.xsum.xm3b.nsg13_lv_nmos[vds] - @n.xdut.xsum.xm3b.nsg13_lv_nmos[vdss]
let sum_v = v(xdut.sum)
let d1_v = v(xdut.d1)
let i_m3b_ma = @n.xdut.xsum.xm3b.nsg13_lv_nmos[ids]*1e3
let i_m1_ma = @n.xdut.xcg.xm1.nsg13_lv_nmos[ids]*1e3
print m3b_margin_idle_v sum_v d1_v i_m3b_ma i_m1_ma

* UNDER THE TONE
* The transient starts from the operating point, so 2 ns of tone settle the coupling caps
* to the signal and the last 2 ns (8 periods) are measured.
tran 2p 5n
let vds_m3b = @n.xdut.xsum.xm3b.nsg13_lv_nmos[vds]
let margin = vds_m3b - @n.xdut.xsum.xm3b.nsg13_lv_nmos[vdss]
meas tran m3b_margin_v min margin from=3n to=5n
meas tran m3b_vds_pp_v pp vds_m3b from=3n to=5n

* WEIGHTS AT 4 GHZ
* Two excitations, the input and a current across M1, fix w1 and w2 in sum = w1 d1 - w2 d2.
ac lin 1 4G 4G
let d1_signal = v(xdut.d1)
let d2_signal = v(xdut.d2)
let sum_signal = v(xdut.sum)
alterparam ain=0
alterparam atest=1
reset
ac lin 1 4G 4G
let d1_test = v(xdut.d1)
let d2_test = v(xdut.d2)
let sum_test = v(xdut.sum)
let determinant = d2_test*ac1.d1_signal - d1_test*ac1.d2_signal
let w1_4g = mag((d2_test*ac1.sum_signal - ac1.d2_signal*sum_test)/determinant)
let w2_4g = mag((d1_test*ac1.sum_signal - ac1.d1_signal*sum_test)/determinant)
print w1_4g w2_4g
.endc
.end
