v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=d2}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=ld2}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=itrim}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=modeb}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=vss}
T {CANCELLING STAGE} -600 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=Cd model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=g2}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=x}
T {4.7 pF decoupling, so the divider onto M2 and its Miller part passes 0.9; bottom plate on x} -420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 150 0 0 {name=Rg2 w=0.5e-6 l=7.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 120 0 0 {name=l3 lab=g2}
C {devices/lab_pin.sym} -200 180 0 0 {name=l4 lab=itrim}
T {4 kohm, 19 ns with Cd} -400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M2r l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 1 {name=l5 lab=itrim}
C {devices/lab_pin.sym} -420 300 0 0 {name=l6 lab=itrim}
C {devices/lab_pin.sym} -380 330 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 300 0 1 {name=l8 lab=vss}
T {one M2 unit, two fingers, interleaved with M2; I2 = 20 I(k)} -360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2[19:0] l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=d2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=g2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {20 units of 7.2 um at 4.2 mA (code 4, HG), for A = gm2 RL2 near 5} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -150 0 0 {name=RL2a w=10e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 -180 0 0 {name=l13 lab=mid2}
C {devices/lab_pin.sym} 150 -120 0 0 {name=l14 lab=d2}
T {100 ohm lower segment; 10 um wide for 4 mA} 170 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -300 0 0 {name=RL2b w=10e-6 l=1.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 -330 0 0 {name=l15 lab=ld2}
C {devices/lab_pin.sym} 150 -270 0 0 {name=l16 lab=mid2}
T {55 ohm upper segment, in series in LP only, so A holds at half the current} 170 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=Msw l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l17 lab=mid2}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l18 lab=modeb}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l19 lab=ld2}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l20 lab=vdd}
T {mode switch, on in HG; about 15 ohm across RL2b} 440 -290 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 650 -60 0 0 0.3 0.3 {}
C {devices/capa.sym} 650 50 0 0 {name=Cwx value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 650 20 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 650 80 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 750 50 0 0 {name=Cwd2 value=12f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 750 20 0 0 {name=l23 lab=d2}
C {devices/lab_pin.sym} 750 80 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 850 50 0 0 {name=Cwg2 value=6f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 850 20 0 0 {name=l25 lab=g2}
C {devices/lab_pin.sym} 850 80 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 950 50 0 0 {name=Cwtrim value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 950 20 0 0 {name=l27 lab=itrim}
C {devices/lab_pin.sym} 950 80 0 0 {name=l28 lab=vss}
