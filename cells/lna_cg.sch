v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=d1}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=d2}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vb1}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {COMMON-GATE INPUT} -400 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {0.76 mA, so G = (1+A) gm1 stays above 18 mS at ss_hot} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=RL1 w=2e-6 l=1.74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l6 lab=d1}
T {260 ohm = A Rs, the cancelling condition at A = 5.2} 220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 -150 0 0 {name=Cb model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 -180 0 0 {name=l7 lab=g1}
C {devices/lab_pin.sym} -150 -120 0 0 {name=l8 lab=d2}
T {0.26 pF boost, ten times Cgs1; bottom plate on the driven node d2} -130 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 150 0 0 {name=Rg1 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -150 120 0 0 {name=l9 lab=g1}
C {devices/lab_pin.sym} -150 180 0 0 {name=l10 lab=vb1}
T {10 kohm, far above 1/(w Cb) at 2 GHz; 2.6 ns with Cb} -130 140 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 400 -60 0 0 0.3 0.3 {}
C {devices/capa.sym} 400 50 0 0 {name=Cwx value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 20 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 400 80 0 0 {name=l12 lab=vss}
C {devices/capa.sym} 500 50 0 0 {name=Cwd1 value=6f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 500 20 0 0 {name=l13 lab=d1}
C {devices/lab_pin.sym} 500 80 0 0 {name=l14 lab=vss}
C {devices/capa.sym} 600 50 0 0 {name=Cwg1 value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 20 0 0 {name=l15 lab=g1}
C {devices/lab_pin.sym} 600 80 0 0 {name=l16 lab=vss}
