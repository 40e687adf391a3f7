v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OUTPUT BUFFER} -560 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=sum}
C {devices/opin.sym} 140 -100 0 0 {name=p2 lab=rfout}
C {devices/iopin.sym} -80 -160 3 0 {name=p3 lab=ld5}
C {devices/ipin.sym} -230 170 3 0 {name=p4 lab=vb5}
C {devices/iopin.sym} -500 260 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -500 290 0 0 {name=p6 lab=vss}
N -500 0 -330 0 {lab=sum}
N -270 0 -230 0 {lab=g5}
N -230 0 -175 0 {lab=g5}
N -175 0 -120 0 {lab=g5}
N -230 0 -230 60 {lab=g5}
N -230 120 -230 170 {lab=vb5}
N -230 -100 -230 0 {lab=g5}
N -170 -100 -140 -100 {lab=fb}
N -80 -100 -80 -30 {lab=ld5}
N -80 -160 -80 -100 {lab=ld5}
N -80 -100 -30 -100 {lab=ld5}
N 30 -100 140 -100 {lab=rfout}
N -80 30 -80 70 {lab=vss}
N -80 0 -50 0 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 0 1 0 {name=C5 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
T {C5 3.7 pF, bottom plate on sum,
divider onto M5 0.94 to 0.96 at 4 GHz} -400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -230 90 0 0 {name=Rg5 w=0.5e-6 l=4.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rg5 2.5 kohm, gate RC 11 to 17 ns
over the corners} -210 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M5 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5 120 um: wider loads sum for no more gain;
its current in each mode is set in lna_bias} -40 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -175 0 0 0 {name=l11 lab=g5}
C {devices/lab_pin.sym} -80 70 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -50 0 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -100 1 0 {name=RF w=1e-6 l=9.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RF 2.45 kohm, light feedback:
1.65 kohm cost 0.27 dB of LP S21 at ss_hot} -330 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -110 -100 3 0 {name=CF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {CF 1.35 pF DC block of RF,
bottom plate on ld5} -170 -260 0 0 0.2 0.2 {}
T {drain fed by the lumped choke at ld5, 1.17 V in HG at tt,
1.05 V at ss_cold with 0.77 V above VDSAT under a -30 dBm tone} -60 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 1 0 {name=Cout model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
T {Cout 4 pF, bottom plate on ld5} -20 -150 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 200 140 0 0 0.3 0.3 {}
C {devices/capa.sym} 220 230 0 0 {name=Cwsum value=25f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 220 200 0 0 {name=l3 lab=sum}
C {devices/lab_pin.sym} 220 260 0 0 {name=l4 lab=vss}
C {devices/capa.sym} 320 230 0 0 {name=Cwg5 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 320 200 0 0 {name=l5 lab=g5}
C {devices/lab_pin.sym} 320 260 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 420 230 0 0 {name=Cwld5 value=46f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 420 200 0 0 {name=l7 lab=ld5}
C {devices/lab_pin.sym} 420 260 0 0 {name=l8 lab=vss}
C {devices/capa.sym} 520 230 0 0 {name=Cwout value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 520 200 0 0 {name=l9 lab=rfout}
C {devices/lab_pin.sym} 520 260 0 0 {name=l10 lab=vss}
T {C5 plate} 200 290 0 0 0.16 0.16 {}
T {wire} 300 290 0 0 0.16 0.16 {}
T {wire 10f, CF 9f, Cout 27f} 400 290 0 0 0.16 0.16 {}
T {wire} 500 290 0 0 0.16 0.16 {}
