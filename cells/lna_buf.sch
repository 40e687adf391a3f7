v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=sum}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=rfout}
C {devices/iopin.sym} -500 -240 0 0 {name=p3 lab=ld5}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=vb5}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -500 -150 0 0 {name=p6 lab=vss}
T {OUTPUT BUFFER} -500 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C5 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=g5}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=sum}
T {3.7 pF, so the divider onto M5 and its Miller part passes above 0.92} -400 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 150 0 0 {name=Rg5 w=0.5e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 120 0 0 {name=l3 lab=g5}
C {devices/lab_pin.sym} -200 180 0 0 {name=l4 lab=vb5}
T {5 kohm, 19 ns with C5} -400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=d5}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=g5}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {120 um: 2.9 mA in HG gives a gain of 0.94 to 1.13 into 50 ohm, and the gate loads the summing node lightly; 1.1 mA in LP} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -150 0 0 {name=RD w=10e-6 l=2.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 -180 0 0 {name=l9 lab=ld5}
C {devices/lab_pin.sym} 150 -120 0 0 {name=l10 lab=d5}
T {84 ohm, shunt-peaked from ld5; 10 um wide for 2.9 mA} 170 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RF w=1e-6 l=6.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l11 lab=d5}
C {devices/lab_pin.sym} 300 30 0 0 {name=l12 lab=fb}
T {1.65 kohm shunt feedback} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=CF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 120 0 0 {name=l13 lab=g5}
C {devices/lab_pin.sym} 300 180 0 0 {name=l14 lab=fb}
T {1.35 pF DC block of RF} 320 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Cout model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l15 lab=rfout}
C {devices/lab_pin.sym} 500 30 0 0 {name=l16 lab=d5}
T {4 pF, 20 ohm at 2 GHz into the 50-ohm load} 520 -10 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 650 -60 0 0 0.3 0.3 {}
C {devices/capa.sym} 650 50 0 0 {name=Cwd5 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 650 20 0 0 {name=l17 lab=d5}
C {devices/lab_pin.sym} 650 80 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 750 50 0 0 {name=Cwg5 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 750 20 0 0 {name=l19 lab=g5}
C {devices/lab_pin.sym} 750 80 0 0 {name=l20 lab=vss}
C {devices/capa.sym} 850 50 0 0 {name=Cwout value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 850 20 0 0 {name=l21 lab=rfout}
C {devices/lab_pin.sym} 850 80 0 0 {name=l22 lab=vss}
