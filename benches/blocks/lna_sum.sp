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

* M3B COPY
* The extracted core renumbers its devices, so M3b's saturation voltage and current are read on
* a copy of it held at M3b's own gate and drain voltages.
egate gate_copy 0 xdut.xcore.g3 0 1
edrain drain_copy 0 xdut.sum 0 1
xm3bcopy drain_copy gate_copy 0 0 sg13_lv_nmos w=80u l=0.13u ng=16 m=1

* TEST CURRENT ACROSS M1
itest xdut.xcore.d1 rfin dc 0 ac {atest}

.control
save v(xdut.xcore.d1) v(xdut.xcore.d2) v(xdut.sum) @n.xm3bcopy.nsg13_lv_nmos[vds] @n.xm3bcopy.nsg13_lv_nmos[vdss] @n.xm3bcopy.nsg13_lv_nmos[ids] i(l.xdut.lpk1)

* IDLE
op
let m3b_margin_idle_v = @n.xm3bcopy.nsg13_lv_nmos[vds] - @n.xm3bcopy.nsg13_lv_nmos[vdss]
let sum_v = v(xdut.sum)
let d1_v = v(xdut.xcore.d1)
let i_m3b_ma = @n.xm3bcopy.nsg13_lv_nmos[ids]*1e3
let i_m1_ma = i(l.xdut.lpk1)*1e3
print m3b_margin_idle_v sum_v d1_v i_m3b_ma i_m1_ma

* UNDER THE TONE
* The transient starts from the operating point, so 2 ns of tone settle the coupling caps
* to the signal and the last 2 ns (8 periods) are measured.
tran 2p 5n
let vds_m3b = @n.xm3bcopy.nsg13_lv_nmos[vds]
let margin = vds_m3b - @n.xm3bcopy.nsg13_lv_nmos[vdss]
meas tran m3b_margin_v min margin from=3n to=5n
meas tran m3b_vds_pp_v pp vds_m3b from=3n to=5n

* WEIGHTS AT 4 GHZ
* Two excitations, the input and a current across M1, fix w1 and w2 in sum = w1 d1 - w2 d2.
ac lin 1 4G 4G
let d1_signal = v(xdut.xcore.d1)
let d2_signal = v(xdut.xcore.d2)
let sum_signal = v(xdut.sum)
alterparam ain=0
alterparam atest=1
reset
ac lin 1 4G 4G
let d1_test = v(xdut.xcore.d1)
let d2_test = v(xdut.xcore.d2)
let sum_test = v(xdut.sum)
let determinant = d2_test*ac1.d1_signal - d1_test*ac1.d2_signal
let w1_4g = mag((d2_test*ac1.sum_signal - ac1.d2_signal*sum_test)/determinant)
let w2_4g = mag((d1_test*ac1.sum_signal - ac1.d1_signal*sum_test)/determinant)
print w1_4g w2_4g
.endc
.end
