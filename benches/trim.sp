* peak-null trim law testbench
.param code0=0 code1=0 code2=0

Vsup vdd 0 {vdd}
Iref vdd iref 50u
Vmode mode_drive 0 {vdd}
Rmode mode_drive mode 1k

* The trim row, drawn in the core, feeds the M2 servo's itrim diode in lna_bias. The RF stages
* are biased by lna_bias as in the amplifier, with M1's source on the resistance of Ls, the loads
* on VDD and the summing node on a high resistance.
xbias iref mode itrim_bias d2r modeb vbpt vb2 vb1 vb3 vb5 vdd 0 lna_bias
xcore x ld1 ld2 vb1 vb2 d2r modeb sum vb3 vbpt code0 code1 code2 itrim vdd 0 lna_core
Vtrim itrim itrim_bias 0
rx x 0 21.1
vld1 ld1 0 {vdd}
vld2 ld2 0 {vdd}
rsum sum 0 1meg

* CODE DRIVERS
Vcode0 code0_drive 0 {code0*vdd}
Rcode0 code0_drive code0 1k
Vcode1 code1_drive 0 {code1*vdd}
Rcode1 code1_drive code1 1k
Vcode2 code2_drive 0 {code2*vdd}
Rcode2 code2_drive code2 1k

.control
set num_threads=1

* CODE SWEEP
let current = vector(8)
let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  reset
  op
  let current[code] = i(Vtrim)
  let code = code + 1
end

* The last pass is code 7, the least headroom for the centre unit.
let unit_vds_code7 = v(vdd) - v(xcore.drain18)
let switch_vds_code7 = v(xcore.drain18) - v(itrim)

* LAW
let unit = current[0]/21
let units = current/unit
let nominal = 21 + 2*vector(8)
let law_error_units = vecmax(abs(units - nominal))
let steps = units[1,7] - units[0,6]
let monotonic = 0
if vecmin(steps) > 0
  let monotonic = 1
end
let iu_ua = unit*1e6
let units_0 = units[0]
let units_1 = units[1]
let units_2 = units[2]
let units_3 = units[3]
let units_4 = units[4]
let units_5 = units[5]
let units_6 = units[6]
let units_7 = units[7]
print iu_ua
print units_0 units_1 units_2 units_3 units_4 units_5 units_6 units_7
print law_error_units monotonic
print unit_vds_code7 switch_vds_code7
.endc
.end
