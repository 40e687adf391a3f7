v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CANCELLING STAGE} -420 -340 0 0 0.35 0.35 {}
C {devices/iopin.sym} -420 130 0 0 {name=p_x lab=x}
C {devices/iopin.sym} -420 0 0 0 {name=p_d2 lab=d2}
C {devices/iopin.sym} -420 -200 0 0 {name=p_ld2 lab=ld2}
C {devices/iopin.sym} -420 330 0 0 {name=p_vb2 lab=vb2}
C {devices/iopin.sym} 640 250 0 1 {name=p_d2r lab=d2r}
C {devices/iopin.sym} -420 -260 0 0 {name=p_modeb lab=modeb}
C {devices/iopin.sym} -420 -300 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -420 420 0 0 {name=p_vss lab=vss}
C {devices/lab_pin.sym} -420 -260 0 1 {name=l1 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} -420 -300 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=Cd[3:0] model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
N -420 130 -200 130 {lab=x}
T {Cd: four 28 um MIMs (30 um is the largest drawn), 4.8 pF;
the divider onto M2 passes 0.9} -400 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2[19:0] l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 70 -100 70 {lab=g2}
N -100 70 -100 100 {lab=g2}
N -100 100 -20 100 {lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 190 0 0 {name=M2D0 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 160 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 220 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 190 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 190 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 190 0 0 {name=M2D1 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 160 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 220 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 190 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 190 0 0 {name=l28 sig_type=std_logic lab=vss}
T {M2D0, M2D1: row-end dummies, all on vss} 160 232 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=Rg2 w=0.5e-6 l=7.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -100 100 -100 170 {lab=g2}
C {devices/lab_pin.sym} -100 70 0 1 {name=l3 sig_type=std_logic lab=g2}
T {Rg2: 4 kohm, 19 ns with Cd} -90 215 0 0 0.18 0.18 {}
N -100 230 -100 330 {lab=vb2}
N -420 330 -100 330 {lab=vb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 330 0 0 {name=M2r l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 330 80 330 {lab=vb2}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 330 0 1 {name=l5 sig_type=std_logic lab=vss}
N 20 130 20 420 {lab=vss}
N 120 360 120 420 {lab=vss}
N -420 420 20 420 {lab=vss}
N 20 420 120 420 {lab=vss}
T {M2: 20 units of two 3.6 um fingers, 40 times M2r. At tt it runs 3.07 and 4.92 mA at codes 0 and 7 in HG,} 40 120 0 0 0.18 0.18 {}
T {1.27 and 2.02 mA in LP; I2(7)/I2(0) is 1.60 in both modes.} 40 140 0 0 0.18 0.18 {}
T {M2r: one M2 finger, interleaved with M2. lna_bias servoes its drain to the replica load, so it copies} 140 350 0 0 0.18 0.18 {}
T {M2's current at d2r within 0.061 V of d2 over both modes, codes 0 and 7 and every corner.} 140 370 0 0 0.18 0.18 {}
N 20 70 20 0 {lab=d2}
N -420 0 20 0 {lab=d2}
C {sg13g2_pr/rppd.sym} 20 -50 0 0 {name=RL2a w=10e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 0 20 -20 {lab=d2}
T {RL2a: 100 ohm lower segment, 10 um wide for 5 mA} 40 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 20 -140 0 0 {name=RL2b w=10e-6 l=1.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 -80 20 -110 {lab=mid2}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l6 sig_type=std_logic lab=mid2}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -140 0 0 {name=Msw l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -110 160 -110 {lab=mid2}
N 20 -170 160 -170 {lab=ld2}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l7 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 160 -140 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 20 -170 20 -200 {lab=ld2}
N -420 -200 20 -200 {lab=ld2}
T {RL2b: 55 ohm upper segment, in series in LP only} -240 -150 0 0 0.18 0.18 {}
T {Msw: mode switch, on in HG} 190 -150 0 0 0.18 0.18 {}
T {REPLICA LOAD OF M2R} 380 -60 0 0 0.35 0.35 {}
N 120 300 120 250 {lab=d2r}
N 120 250 400 250 {lab=d2r}
N 400 250 640 250 {lab=d2r}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RCA w=0.5e-6 l=8.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 250 400 230 {lab=d2r}
T {RCA: 40 times RL2a and the 7.5 ohm of the ld2 inductor, 4.3 kohm} 420 200 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 400 110 0 0 {name=RCB w=0.5e-6 l=4.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 170 400 140 {lab=midr}
C {devices/lab_pin.sym} 400 170 0 0 {name=l9 sig_type=std_logic lab=midr}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 110 0 0 {name=MSWR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 400 140 540 140 {lab=midr}
N 400 80 540 80 {lab=vdd}
N 400 80 400 40 {lab=vdd}
C {devices/lab_pin.sym} 400 40 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 110 0 0 {name=l11 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 540 110 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {RCB: 40 times RL2b, 2.2 kohm} 240 100 0 0 0.18 0.18 {}
T {MSWR: Msw / 40, on in HG like Msw} 580 100 0 0 0.18 0.18 {}
N -100 70 -100 40 {lab=g2}
C {devices/iopin.sym} -100 40 3 0 {name=pg2 lab=g2}
