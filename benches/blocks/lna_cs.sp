* lna_cs gain A, M2 against M2r and the replica drain in both modes
.include ../../top/peak_null.spice
.param modelevel=1

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode mode_drive 0 {modelevel*vdd}
rmode mode_drive mode 1k
vcode0 code0_drive 0 0
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 0
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 {vdd}
rcode2 code2_drive code2 1k

xdut rfin rfout vdd 0 iref mode code0 code1 code2 peak_null
vsource source 0 dc 0 ac 1
rsource source rfin 50
cpadin rfin 0 100f
cpadout rfout 0 100f
rload rfout 0 50

* M2R COPY
* The extracted core renumbers its devices, so M2r's current is read on a copy of it held at
* M2r's own gate and drain voltages.
egate gate_copy 0 xdut.vb2 0 1
edrain drain_copy 0 xdut.d2r 0 1
xm2rcopy drain_copy gate_copy 0 0 sg13_lv_nmos w=3.6u l=0.13u ng=1 m=1

.control
set num_threads=1

* HIGH GAIN AT CODE 4
op
let mirror_hg = i(l.xdut.lpk2)/@n.xm2rcopy.nsg13_lv_nmos[ids]
let replica_error_hg_v = abs(v(xdut.d2r) - v(xdut.xcore.d2))
let d2_hg_v = v(xdut.xcore.d2)
print mirror_hg replica_error_hg_v d2_hg_v
ac lin 3 2G 6G
let av = mag(v(xdut.xcore.d2)/v(rfin))
meas ac a_hg_2g find av at=2G
meas ac a_hg_4g find av at=4G
meas ac a_hg_6g find av at=6G

* LOW POWER AT CODE 4
alterparam modelevel=0
reset
op
let mirror_lp = i(l.xdut.lpk2)/@n.xm2rcopy.nsg13_lv_nmos[ids]
let replica_error_lp_v = abs(v(xdut.d2r) - v(xdut.xcore.d2))
let d2_lp_v = v(xdut.xcore.d2)
print mirror_lp replica_error_lp_v d2_lp_v
ac lin 3 2G 6G
let av = mag(v(xdut.xcore.d2)/v(rfin))
meas ac a_lp_2g find av at=2G
meas ac a_lp_4g find av at=4G
meas ac a_lp_6g find av at=6G
.endc
.end
