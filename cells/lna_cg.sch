v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMMON-GATE INPUT} -420 -380 0 0 0.4 0.4 {}
C {devices/iopin.sym} -420 220 0 1 {name=p1 lab=x}
C {devices/iopin.sym} 260 -80 0 0 {name=p2 lab=d1}
C {devices/iopin.sym} -420 60 0 1 {name=p3 lab=d2}
C {devices/iopin.sym} 20 -340 0 1 {name=p4 lab=ld1}
C {devices/iopin.sym} -100 160 0 1 {name=p5 lab=vb1}
C {devices/iopin.sym} -100 -250 0 1 {name=p8 lab=modeb}
C {devices/iopin.sym} -420 -300 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -420 300 0 1 {name=p7 lab=vss}
N -420 220 20 220 {lab=x}
N 20 220 20 30 {lab=x}
N -420 60 -300 60 {lab=d2}
N -300 60 -200 60 {lab=d2}
C {sg13g2_pr/cap_cmim.sym} -200 30 2 1 {name=Cb model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {Cb 0.6 pF boost, bottom plate on g1, off the d2 pole;
raised from 0.26 pF for 0.5 mS more
input conductance in LP} -400 -60 0 0 0.2 0.2 {}
N -200 0 -100 0 {lab=g1}
N -100 0 -50 0 {lab=g1}
N -50 0 -20 0 {lab=g1}
C {devices/lab_wire.sym} -150 0 0 0 {name=l1 lab=g1}
N -100 0 -100 30 {lab=g1}
C {sg13g2_pr/rppd.sym} -100 60 0 0 {name=Rg1 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm, 6 ns with Cb} -260 80 0 0 0.2 0.2 {}
N -100 90 -100 160 {lab=vb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {25 um, five fingers like its replica;
0.71 mA from vb1 at tt with the 50-ohm source,
input conductance 16.7 to 32.5 mS in HG at tt,
13.5 mS least (LP, code 0, 6 GHz)} 40 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
N 20 -30 20 -80 {lab=d1}
N 20 -80 20 -120 {lab=d1}
N 20 -80 120 -80 {lab=d1}
N 120 -80 260 -80 {lab=d1}
C {sg13g2_pr/rppd.sym} 20 -150 0 0 {name=RL1a w=2e-6 l=0.80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RL1a 138 ohm; with Msw1 on, RL1 is 158 ohm in HG,
|rho| at 4 GHz 0.88 at code 7, tt (hg bench)} 40 -170 0 0 0.2 0.2 {}
N 20 -180 20 -220 {lab=mid1}
C {sg13g2_pr/rppd.sym} 20 -250 0 0 {name=RL1b w=2e-6 l=0.503e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RL1b 100 ohm, in series in LP only, where d1 gain
matters more than the balance; 238 ohm in LP} -300 -330 0 0 0.2 0.2 {}
N 20 -280 20 -340 {lab=ld1}
N 20 -280 140 -280 {lab=ld1}
N 20 -220 140 -220 {lab=mid1}
C {devices/lab_wire.sym} 80 -220 0 0 {name=l9 lab=mid1}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -250 0 0 {name=Msw1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -250 0 1 {name=l8 lab=vdd}
N -100 -250 100 -250 {lab=modeb}
T {mode switch, on in HG, 25 ohm at tt} 160 -260 0 0 0.2 0.2 {}
N -100 0 -100 -40 {lab=g1}
C {devices/iopin.sym} -100 -40 3 0 {name=pg1 lab=g1}
T {g1 is a port so that benches probe it by one name, drawn or extracted} -90 -80 0 0 0.18 0.18 {}
