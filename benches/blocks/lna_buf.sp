* lna_buf gain into 50 ohm, fed from the summing-node impedance
.include ../../top/peak_null.spice
.param level=1 rsum=30 ain=1 aout=0 step=0 tone=0

* SUPPLY, REFERENCE AND PINS
* MODE and CODE go to lna_bias here and to the whole amplifier below. CODE is 7, the
* highest supply current.
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode nmode 0 {level*vdd}
rmode nmode mode 1k
vc0 nc0 0 {vdd}
rc0 nc0 code0 1k
vc1 nc1 0 {vdd}
rc1 nc1 code1 1k
vc2 nc2 0 {vdd}
rc2 nc2 code2 1k

* BIAS
* The buffer's gate feed is a copy of vb5 from the whole amplifier below, with a step in
* series, so that the gate RC is measured without the output impedance of lna_bias.
evb5 vb5copy 0 xdut.vb5 0 1
vstep vb5step vb5copy dc 0 pulse(0 {step} 1n 10p 10p 1u 2u)

* BUFFER
* The summing node drives the buffer from about 1/(gm3a + gm3b): 30 ohm in HG, 50 ohm in LP.
vin nin 0 dc 0 ac {ain}
rin nin sum {rsum}
xbuf sum out ld5 vb5step vdd 0 lna_buf
lpk5 vdd npk5 4n
rpk5 npk5 ld5 10.1
cpadout out 0 100f
rload out 0 50
iout 0 out dc 0 ac {aout}

* WHOLE AMPLIFIER WITH A TONE
* A -30 dBm 4 GHz tone from a 50-ohm source (20 mV peak open-circuit) sets the drain swing.
vtone tone 0 dc 0 sin(0 {tone} 4G)
rsource tone rfin 50
cpadin rfin 0 100f
xdut rfin rfout vdd 0 iref mode code0 code1 code2 peak_null
cpadout2 rfout 0 100f
rload2 rfout 0 50

.control
set num_threads=1

* HIGH GAIN
op
let i_m5_hg_ma = i(lpk5)*1e3
let ld5_hg_v = v(ld5)
print i_m5_hg_ma ld5_hg_v
ac lin 3 2G 6G
let gain = db(v(out)/v(sum))
let divider = mag(v(xbuf.g5)/v(sum))
meas ac buf_hg_2g_db find gain at=2G
meas ac buf_hg_6g_db find gain at=6G
meas ac divider_hg_4g find divider at=4G
alterparam ain=0
alterparam aout=1
reset
ac lin 81 2G 6G
let zout = 1/(1/v(out) - 1/50)
let s22 = db((zout - 50)/(zout + 50))
meas ac s22_hg_max_db max s22
alterparam ain=1
alterparam aout=0

* Gate-bias RC: 10 mV step on vb5, 63 % point at g5
alterparam step=10m
reset
tran 20p 120n
meas tran gate_0 find v(xbuf.g5) at=0.9n
meas tran gate_end find v(xbuf.g5) at=120n
let gate_63 = gate_0 + 0.632*(gate_end - gate_0)
meas tran gate_cross when v(xbuf.g5)=gate_63 rise=1
let rc_gate_ns = (gate_cross - 1n)*1e9
print rc_gate_ns
alterparam step=0

* LOW POWER
* LP runs 0.8 mA in the summing stage, so the node drives from about 50 ohm.
alterparam level=0
alterparam rsum=50
reset
op
let i_m5_lp_ma = i(lpk5)*1e3
let ld5_lp_v = v(ld5)
print i_m5_lp_ma ld5_lp_v
ac lin 3 2G 6G
let gain = db(v(out)/v(sum))
let divider = mag(v(xbuf.g5)/v(sum))
meas ac buf_lp_2g_db find gain at=2G
meas ac buf_lp_6g_db find gain at=6G
meas ac divider_lp_4g find divider at=4G
alterparam ain=0
alterparam aout=1
reset
ac lin 81 2G 6G
let zout = 1/(1/v(out) - 1/50)
let s22 = db((zout - 50)/(zout + 50))
meas ac s22_lp_max_db max s22

* Tone on the whole amplifier, from its operating point
alterparam level=1
alterparam tone=20m
reset
save v(xdut.ld5) v(rfout) @n.xdut.xbuf.xm5.nsg13_lv_nmos[vds] @n.xdut.xbuf.xm5.nsg13_lv_nmos[vdss]
tran 1p 6n
let margin = @n.xdut.xbuf.xm5.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xm5.nsg13_lv_nmos[vdss]
meas tran m5_margin_tone_v min margin from=3n to=6n
meas tran ld5_max max v(xdut.ld5) from=3n to=6n
meas tran ld5_min min v(xdut.ld5) from=3n to=6n
meas tran ld5_dc_v avg v(xdut.ld5) from=3n to=6n
let ld5_swing_v = (ld5_max - ld5_min)/2
print ld5_swing_v
.endc
.end
