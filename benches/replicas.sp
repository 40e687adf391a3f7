* peak-null replicas against their devices, whole amplifier at the operating point
.include ../top/peak_null.spice
.param mode=1 code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* SUPPLY, REFERENCE AND PINS
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode mode_drive 0 {mode*vdd}
rmode mode_drive mode 1k
vcode0 code0_drive 0 {bit0*vdd}
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 {bit1*vdd}
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 {bit2*vdd}
rcode2 code2_drive code2 1k

* PORTS
xdut rfin rfout vdd 0 iref mode code0 code1 code2 peak_null
rsource rfin 0 50
cpadin rfin 0 100f
cpadout rfout 0 100f
rload rfout 0 50

.control
set num_threads=1
* Each op makes a new plot, so figures carried between states are variables.
set worst_m1 = 0
set worst_m2 = 0
set worst_m3b = 0
set worst_m5 = 0

* States 1 to 4 are HG code 0, HG code 7, LP code 0 and LP code 7.
foreach state 1 2 3 4
  if $state = 1
    alterparam mode=1
    alterparam code=0
    set tag = hg0
  end
  if $state = 2
    alterparam mode=1
    alterparam code=7
    set tag = hg7
  end
  if $state = 3
    alterparam mode=0
    alterparam code=0
    set tag = lp0
  end
  if $state = 4
    alterparam mode=0
    alterparam code=7
    set tag = lp7
  end
  reset
  op

  * CURRENTS
  * M1 and M2 are the only loads of the ld1 and ld2 inductors. The extracted core renumbers its
  * devices, so the summing stack's current is given together with the bias block's.
  let i1 = i(l.xdut.lpk1)
  let i2 = i(l.xdut.lpk2)
  let i5 = @n.xdut.xbuf.xm5.nsg13_lv_nmos[ids]
  let irest = -i(vdd) - i1 - i2 - i5
  let i_m1_ma_{$tag} = i1*1e3
  let i_m2_ma_{$tag} = i2*1e3
  let i_m5_ma_{$tag} = i5*1e3
  let i_sum_bias_ma_{$tag} = irest*1e3
  print i_m1_ma_{$tag} i_m2_ma_{$tag} i_m5_ma_{$tag} i_sum_bias_ma_{$tag}

  * REPLICA ERRORS
  let m1_d = abs(v(xdut.xbias.d1r) - v(xdut.xcore.d1))
  let m1_s = abs(v(xdut.xbias.s1r) - v(rfin))
  let m2_d = abs(v(xdut.d2r) - v(xdut.xcore.d2))
  let m3_d = abs(v(xdut.xbias.s3r) - v(xdut.sum))
  let m5_d = abs(v(xdut.xbias.d5r) - v(xdut.ld5))
  print m1_d m1_s m2_d m3_d m5_d
  let worst = max($worst_m1, max(m1_d, m1_s))
  set worst_m1 = "$&worst"
  let worst = max($worst_m2, m2_d)
  set worst_m2 = "$&worst"
  let worst = max($worst_m3b, m3_d)
  set worst_m3b = "$&worst"
  let worst = max($worst_m5, m5_d)
  set worst_m5 = "$&worst"

  * TRIM RATIO
  set i2_{$tag} = "$&i2"
end

let replica_m1_v = $worst_m1
let replica_m2_v = $worst_m2
let replica_m3b_v = $worst_m3b
let replica_m5_v = $worst_m5
let trim_ratio_hg = $i2_hg7/$i2_hg0
let trim_ratio_lp = $i2_lp7/$i2_lp0
print replica_m1_v replica_m2_v replica_m3b_v replica_m5_v trim_ratio_hg trim_ratio_lp
.endc
.end
