* lna_bias saturation margins and settling on the whole amplifier
.include ../../top/peak_null.spice
.param mode=1 code=7
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* SUPPLY, REFERENCE AND PINS
vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
iref vdd iref dc 50u pwl(0 0 10n 50u)
vmode mode_drive 0 dc {mode*vdd} pwl(0 0 10n {vdd} 1u {vdd} 1.002u 0)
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

* M2R COPY
* M2r sits in the drawn core, whose extraction renumbers its devices, so its margin is read on a
* copy held at M2r's own gate and drain voltages.
egate gate_copy 0 xdut.vb2 0 1
edrain drain_copy 0 xdut.d2r 0 1
xm2rcopy drain_copy gate_copy 0 0 sg13_lv_nmos w=3.6u l=0.13u ng=1 m=1

.control
set num_threads=1

* SATURATION MARGINS
* Switches and the MODE logic run in triode by design and are left out.
* MVBPTLP carries current in LP only, so HG skips it. States 1 to 4 are
* HG code 0, HG code 7, LP code 0 and LP code 7.
set devices = ( mref msinkp mvbpt mvbptlp mdiode2 msink2 mpc mvc msinkb mpb mtail mina minb mla mlb moutn mmidn mcasm mpd moutp mref1 msinkh1 m1r mshift1 mpull1 mref3 msinkh3 m3ar m3br mshift3 mpull3 mref5 msinkh5 m5r mshift5 mpull5 m2r )
* Each op makes a new plot, so the least margin is carried as a variable.
set margin = 10
set worst_m1 = 0
set worst_m5 = 0
foreach state 1 2 3 4
  if $state = 1
    alterparam mode=1
    alterparam code=0
  end
  if $state = 2
    alterparam mode=1
    alterparam code=7
  end
  if $state = 3
    alterparam mode=0
    alterparam code=0
  end
  if $state = 4
    alterparam mode=0
    alterparam code=7
  end
  reset
  op
  let margins = vector(37)
  let margins[0] = abs(@n.xdut.xbias.xmref.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmref.nsg13_lv_nmos[vdss])
  let margins[1] = abs(@n.xdut.xbias.xmsinkp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmsinkp.nsg13_lv_nmos[vdss])
  let margins[2] = abs(@n.xdut.xbias.xmvbpt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmvbpt.nsg13_lv_pmos[vdss])
  let margins[3] = abs(@n.xdut.xbias.xmvbptlp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmvbptlp.nsg13_lv_pmos[vdss])
  let margins[4] = abs(@n.xdut.xbias.xmdiode2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmdiode2.nsg13_lv_nmos[vdss])
  let margins[5] = abs(@n.xdut.xbias.xmsink2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmsink2.nsg13_lv_nmos[vdss])
  let margins[6] = abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[vdss])
  let margins[7] = abs(@n.xdut.xbias.xmvc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmvc.nsg13_lv_nmos[vdss])
  let margins[8] = abs(@n.xdut.xbias.xmsinkb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmsinkb.nsg13_lv_nmos[vdss])
  let margins[9] = abs(@n.xdut.xbias.xmpb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpb.nsg13_lv_pmos[vdss])
  let margins[10] = abs(@n.xdut.xbias.xmtail.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmtail.nsg13_lv_pmos[vdss])
  let margins[11] = abs(@n.xdut.xbias.xmina.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmina.nsg13_lv_pmos[vdss])
  let margins[12] = abs(@n.xdut.xbias.xminb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xminb.nsg13_lv_pmos[vdss])
  let margins[13] = abs(@n.xdut.xbias.xmla.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmla.nsg13_lv_nmos[vdss])
  let margins[14] = abs(@n.xdut.xbias.xmlb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmlb.nsg13_lv_nmos[vdss])
  let margins[15] = abs(@n.xdut.xbias.xmoutn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmoutn.nsg13_lv_nmos[vdss])
  let margins[16] = abs(@n.xdut.xbias.xmmidn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmmidn.nsg13_lv_nmos[vdss])
  let margins[17] = abs(@n.xdut.xbias.xmcasm.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmcasm.nsg13_lv_nmos[vdss])
  let margins[18] = abs(@n.xdut.xbias.xmpd.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpd.nsg13_lv_pmos[vdss])
  let margins[19] = abs(@n.xdut.xbias.xmoutp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmoutp.nsg13_lv_pmos[vdss])
  let margins[20] = abs(@n.xdut.xbias.xmref1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmref1.nsg13_lv_pmos[vdss])
  let margins[21] = abs(@n.xdut.xbias.xmsinkh1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmsinkh1.nsg13_lv_nmos[vdss])
  let margins[22] = abs(@n.xdut.xbias.xm1r.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xm1r.nsg13_lv_nmos[vdss])
  let margins[23] = abs(@n.xdut.xbias.xmshift1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmshift1.nsg13_lv_pmos[vdss])
  let margins[24] = abs(@n.xdut.xbias.xmpull1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmpull1.nsg13_lv_nmos[vdss])
  let margins[25] = abs(@n.xdut.xbias.xmref3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmref3.nsg13_lv_pmos[vdss])
  let margins[26] = abs(@n.xdut.xbias.xmsinkh3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmsinkh3.nsg13_lv_nmos[vdss])
  let margins[27] = abs(@n.xdut.xbias.xm3ar.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xm3ar.nsg13_lv_nmos[vdss])
  let margins[28] = abs(@n.xdut.xbias.xm3br.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xm3br.nsg13_lv_nmos[vdss])
  let margins[29] = abs(@n.xdut.xbias.xmshift3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmshift3.nsg13_lv_pmos[vdss])
  let margins[30] = abs(@n.xdut.xbias.xmpull3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmpull3.nsg13_lv_nmos[vdss])
  let margins[31] = abs(@n.xdut.xbias.xmref5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmref5.nsg13_lv_pmos[vdss])
  let margins[32] = abs(@n.xdut.xbias.xmsinkh5.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmsinkh5.nsg13_lv_nmos[vdss])
  let margins[33] = abs(@n.xdut.xbias.xm5r.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xm5r.nsg13_lv_nmos[vdss])
  let margins[34] = abs(@n.xdut.xbias.xmshift5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmshift5.nsg13_lv_pmos[vdss])
  let margins[35] = abs(@n.xdut.xbias.xmpull5.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmpull5.nsg13_lv_nmos[vdss])
  let margins[36] = abs(@n.xm2rcopy.nsg13_lv_nmos[vds]) - abs(@n.xm2rcopy.nsg13_lv_nmos[vdss])
  if $state = 1
    let margins[3] = 10
  end
  if $state = 2
    let margins[3] = 10
  end
  let replica = max(abs(v(xdut.xbias.d1r) - v(xdut.xcore.d1)), abs(v(xdut.xbias.s1r) - v(rfin)))
  let worst = max($worst_m1, replica)
  set worst_m1 = "$&worst"
  let worst = max($worst_m5, abs(v(xdut.xbias.d5r) - v(xdut.ld5)))
  set worst_m5 = "$&worst"
  let index = 0
  while index < length(margins)
    if margins[index] < $margin
      let least = margins[index]
      set margin = "$&least"
      let position = index + 1
      set least_device = "$devices[$&position] in state $state"
    end
    let index = index + 1
  end
end
let sat_margin_v = $margin
let replica_m1_v = $worst_m1
let replica_m5_v = $worst_m5
echo "least margin: $least_device"
print sat_margin_v replica_m1_v replica_m5_v

* POWER-UP AND MODE CHANGE
* HG at code 7 from power-up, MODE falls at 1 us. Settled means every bias
* output within 1 % of its value at the end of its window.
alterparam mode=1
alterparam code=7
reset
tran 0.5n 2u
meas tran vb1_hg find v(xdut.vb1) at=995n
meas tran vb2_hg find v(xdut.vb2) at=995n
meas tran vb3_hg find v(xdut.vb3) at=995n
meas tran vb5_hg find v(xdut.vb5) at=995n
meas tran vbpt_hg find v(xdut.vbpt) at=995n
meas tran vb1_lp find v(xdut.vb1) at=1995n
meas tran vb2_lp find v(xdut.vb2) at=1995n
meas tran vb3_lp find v(xdut.vb3) at=1995n
meas tran vb5_lp find v(xdut.vb5) at=1995n
meas tran vbpt_lp find v(xdut.vbpt) at=1995n
let error_up = max(max(max(abs(v(xdut.vb1)/vb1_hg - 1), abs(v(xdut.vb2)/vb2_hg - 1)), max(abs(v(xdut.vb3)/vb3_hg - 1), abs(v(xdut.vb5)/vb5_hg - 1))), abs(v(xdut.vbpt)/vbpt_hg - 1))
let error_mode = max(max(max(abs(v(xdut.vb1)/vb1_lp - 1), abs(v(xdut.vb2)/vb2_lp - 1)), max(abs(v(xdut.vb3)/vb3_lp - 1), abs(v(xdut.vb5)/vb5_lp - 1))), abs(v(xdut.vbpt)/vbpt_lp - 1))
meas tran up_last when error_up=0.01 fall=last from=0 to=995n
meas tran mode_last when error_mode=0.01 fall=last from=1u to=1995n
let settle_up_ns = up_last*1e9
let settle_mode_ns = (mode_last - 1u)*1e9

* The M2 servo steps vb2 at the mode change, so its overshoot is a step
* response. vb3 and vb5 move little themselves and take a kick through C3 and
* C5 from d2 and sum, so their peak excursion is printed instead.
meas tran vb2_min min v(xdut.vb2) from=1u to=1995n
meas tran vb3_min min v(xdut.vb3) from=1u to=1995n
meas tran vb3_max max v(xdut.vb3) from=1u to=1995n
meas tran vb5_min min v(xdut.vb5) from=1u to=1995n
meas tran vb5_max max v(xdut.vb5) from=1u to=1995n
let overshoot_vb2_pct = 100*max(vb2_lp - vb2_min, 0)/abs(vb2_hg - vb2_lp)
let kick_vb3_mv = 1e3*max(vb3_max - vb3_lp, vb3_lp - vb3_min)
let kick_vb5_mv = 1e3*max(vb5_max - vb5_lp, vb5_lp - vb5_min)
print settle_up_ns settle_mode_ns overshoot_vb2_pct kick_vb3_mv kick_vb5_mv
.endc
.end
