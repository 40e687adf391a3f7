v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=d1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=d2}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=sum}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vb3}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {SUMMING STACK} -400 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3a l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=sum}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {follower on d1; same size as M3b for equal weights} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M3b l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=sum}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=g3}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {1.5 mA in HG and 0.55 mA in LP set the summing-node impedance} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 150 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 120 0 0 {name=l9 lab=g3}
C {devices/lab_pin.sym} -150 180 0 0 {name=l10 lab=d2}
T {2.4 pF, so the divider onto M3b passes 0.95} -330 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 300 0 0 {name=Rg3 w=0.5e-6 l=15.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -150 270 0 0 {name=l11 lab=g3}
C {devices/lab_pin.sym} -150 330 0 0 {name=l12 lab=vb3}
T {8 kohm, 19 ns with C3} -130 290 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 400 -60 0 0 0.3 0.3 {}
C {devices/capa.sym} 400 50 0 0 {name=Cwsum value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 20 0 0 {name=l13 lab=sum}
C {devices/lab_pin.sym} 400 80 0 0 {name=l14 lab=vss}
C {devices/capa.sym} 500 50 0 0 {name=Cwg3 value=4f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 500 20 0 0 {name=l15 lab=g3}
C {devices/lab_pin.sym} 500 80 0 0 {name=l16 lab=vss}
