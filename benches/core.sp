* lna_core alone: capacitance at its RF nodes at 4 GHz, HG, code 4
.param node=1

* SUPPLY AND BIAS
* The bias pins sit at the voltages that lna_bias gives them at tt in HG at code 4, so this
* bench needs no other cell. The trim output sinks into a fixed 0.5 V.
vdd vdd 0 {vdd}
vvb1 vb1 0 0.601
vvb2 vb2 0 0.615
vvb3 vb3 0 0.568
vvbpt vbpt 0 0.764
vmodeb modeb 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
vitrim itrim 0 0.5

* LOADS
* Ls on x as in the amplifier, with the 50 ohm source beside it. ld1 and ld2 are held at VDD
* directly, so that the peaking inductors do not enter the readings.
rsource x 0 50
ls x nls 8.4n
rls nls 0 21.1
vld1 ld1 vdd 0
vld2 ld2 vdd 0
rsum sum 0 1meg

xcore x ld1 ld2 vb1 vb2 d2r modeb sum vb3 vbpt code0 code1 code2 itrim vdd 0 lna_core

* TEST CURRENT
* One unit of AC current into the node under test; the others are driven only by the core.
itest_x 0 x dc 0 ac {node==0 ? 1 : 0}
itest_d1 0 xcore.d1 dc 0 ac {node==1 ? 1 : 0}
itest_d2 0 xcore.d2 dc 0 ac {node==2 ? 1 : 0}
itest_sum 0 sum dc 0 ac {node==3 ? 1 : 0}

.control
set num_threads=1
op
print v(xcore.d1) v(xcore.d2) v(sum) v(x)

* CAPACITANCE
* C = Im(Y)/w with Y = 1/V for the unit current. At x this includes the source, Ls and M1's
* input conductance only through their reactance.
ac lin 1 4G 4G
let c = imag(1/v(xcore.d1))/(2*pi*4e9)*1e15
set d1 = "$&c"
alterparam node=2
reset
ac lin 1 4G 4G
let c = imag(1/v(xcore.d2))/(2*pi*4e9)*1e15
set d2 = "$&c"
alterparam node=3
reset
ac lin 1 4G 4G
let c = imag(1/v(sum))/(2*pi*4e9)*1e15
set sum = "$&c"
let c_d1_ff = $d1
let c_d2_ff = $d2
let c_sum_ff = $sum
print c_d1_ff c_d2_ff c_sum_ff
.endc
.end
