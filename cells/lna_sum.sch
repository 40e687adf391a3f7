v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUMMING STACK} -420 -380 0 0 0.4 0.4 {}
C {devices/iopin.sym} -420 -100 0 1 {name=p1 lab=d1}
C {devices/iopin.sym} -420 60 0 1 {name=p2 lab=d2}
C {devices/iopin.sym} 220 -80 0 0 {name=p3 lab=sum}
C {devices/iopin.sym} -150 160 0 1 {name=p4 lab=vb3}
C {devices/iopin.sym} -150 -320 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -420 220 0 1 {name=p6 lab=vss}
N -420 -100 -330 -100 {lab=d1}
N -330 -100 -250 -100 {lab=d1}
C {sg13g2_pr/cap_cmim.sym} -250 -130 2 1 {name=C3a model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
T {C3a 1.2 pF, bottom plate on g3a, off the d1 pole;
passes 0.97 onto M3a at 4 GHz} -420 -200 0 0 0.2 0.2 {}
N -250 -160 -150 -160 {lab=g3a}
N -150 -160 -50 -160 {lab=g3a}
C {devices/lab_wire.sym} -100 -160 0 0 {name=l9 lab=g3a}
N -50 -160 -20 -160 {lab=g3a}
N -150 -220 -150 -160 {lab=g3a}
C {sg13g2_pr/rppd.sym} -150 -250 0 0 {name=Rg3a w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm to VDD, 12 ns with C3a} -130 -270 0 0 0.2 0.2 {}
N -150 -320 -150 -280 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M3a l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, gate held at VDD, so sum sits at VDD - VGS3a:
0.57 V at tt, 0.41 V at ss_cold; narrower raises w2/w1
but cost M3b its margin (60 um: 0.15 V under the tone)} 40 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l2 lab=vss}
N 20 -130 20 -80 {lab=sum}
N 20 -80 20 -30 {lab=sum}
N 20 -80 120 -80 {lab=sum}
N 120 -80 220 -80 {lab=sum}
N -420 60 -330 60 {lab=d2}
N -330 60 -250 60 {lab=d2}
C {sg13g2_pr/cap_cmim.sym} -250 30 2 1 {name=C3[3:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {C3 four 20 um MIMs, 2.5 pF, bottom plate on g3, off the d2 pole} -420 0 0 0 0.2 0.2 {}
N -250 0 -150 0 {lab=g3}
N -150 0 -50 0 {lab=g3}
C {devices/lab_wire.sym} -100 0 0 0 {name=l10 lab=g3}
N -50 0 -20 0 {lab=g3}
N -150 0 -150 60 {lab=g3}
C {sg13g2_pr/rppd.sym} -150 90 0 0 {name=Rg3 w=0.5e-6 l=15.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {8 kohm, 19 ns with C3} -130 110 0 0 0.2 0.2 {}
N -150 120 -150 160 {lab=vb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3b l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {80 um, 16 fingers of the vb3 replica; 1.47 mA in HG and 0.97 mA in LP at tt;
keeps 0.16 V above VDSAT at ss_cold under a -30 dBm tone (HG, code 7)} 40 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
N 20 30 20 220 {lab=vss}
N -420 220 20 220 {lab=vss}
N -250 -160 -250 -220 {lab=g3a}
C {devices/iopin.sym} -250 -220 3 0 {name=pg3a lab=g3a}
N -150 0 -150 -40 {lab=g3}
C {devices/iopin.sym} -150 -40 3 0 {name=pg3 lab=g3}
