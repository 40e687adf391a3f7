* lna_cg input admittance with its boost and loads
.include ../../top/peak_null.spice
.param hg=1 b0=0 b1=0 b2=1

* SUPPLY, REFERENCE, PINS
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode mode 0 {hg*vdd}
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}

* PART
* A unit current drives RFIN beside the part's own Ls, so M1's source sits at its real DC
* level. The admittance of the part alone, pad included, is what is left after the Ls branch.
iin 0 rfin dc 0 ac 1
cpadin rfin 0 100f
xdut rfin rfout vdd 0 iref mode code0 code1 code2 peak_null
cpadout rfout 0 100f
rload rfout 0 50

.control
let gx_least = 1e6

* HG AND LP AT CODES 0 AND 7
foreach mode 1 0
  foreach code 0 7
    alterparam hg = $mode
    if $code = 7
      alterparam b0 = 1
      alterparam b1 = 1
      alterparam b2 = 1
    else
      alterparam b0 = 0
      alterparam b1 = 0
      alterparam b2 = 0
    end
    reset
    op
    * M1 is the only DC load of the ld1 inductor.
    let i_m1 = i(l.xdut.lpk1)*1e3
    echo mode $mode code $code M1 at $&i_m1 mA
    ac lin 3 2G 6G
    let gx = real((1 - i(l.xdut.ls))/v(rfin))
    let gx_here = vecmin(gx)*1e3
    if gx_here < const.gx_least
      let const.gx_least = gx_here
    end
    let gx_2g = gx[0]*1e3
    let gx_4g = gx[1]*1e3
    let gx_6g = gx[2]*1e3
    echo mode $mode code $code gx at 2 4 6 GHz in mS $&gx_2g $&gx_4g $&gx_6g
  end
end
* CAPACITANCE AT X, HG, CODE 4
alterparam hg = 1
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 1
reset
ac lin 1 4G 4G
let cx_pf = imag((1 - i(l.xdut.ls))/v(rfin))/(2*pi*real(frequency))*1e12
let gx_min_ms = const.gx_least
print gx_min_ms cx_pf
.endc
.end
