v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -560 0 0 {name=p_iref lab=iref}
C {devices/lab_pin.sym} -600 -560 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/ipin.sym} -600 -520 0 0 {name=p_mode lab=mode}
C {devices/lab_pin.sym} -600 -520 0 1 {name=l2 sig_type=std_logic lab=mode}
C {devices/ipin.sym} -600 -480 0 0 {name=p_itrim lab=itrim}
C {devices/lab_pin.sym} -600 -480 0 1 {name=l3 sig_type=std_logic lab=itrim}
C {devices/ipin.sym} -600 -440 0 0 {name=p_d2r lab=d2r}
C {devices/lab_pin.sym} -600 -440 0 1 {name=l4 sig_type=std_logic lab=d2r}
C {devices/opin.sym} -600 -400 0 0 {name=p_modeb lab=modeb}
C {devices/lab_pin.sym} -600 -400 0 1 {name=l5 sig_type=std_logic lab=modeb}
C {devices/opin.sym} -600 -360 0 0 {name=p_vbpt lab=vbpt}
C {devices/lab_pin.sym} -600 -360 0 1 {name=l6 sig_type=std_logic lab=vbpt}
C {devices/opin.sym} -600 -320 0 0 {name=p_vb2 lab=vb2}
C {devices/lab_pin.sym} -600 -320 0 1 {name=l7 sig_type=std_logic lab=vb2}
C {devices/opin.sym} -600 -280 0 0 {name=p_vb1 lab=vb1}
C {devices/lab_pin.sym} -600 -280 0 1 {name=l8 sig_type=std_logic lab=vb1}
C {devices/opin.sym} -600 -240 0 0 {name=p_vb3 lab=vb3}
C {devices/lab_pin.sym} -600 -240 0 1 {name=l9 sig_type=std_logic lab=vb3}
C {devices/opin.sym} -600 -200 0 0 {name=p_vb5 lab=vb5}
C {devices/lab_pin.sym} -600 -200 0 1 {name=l10 sig_type=std_logic lab=vb5}
C {devices/iopin.sym} -600 -160 0 0 {name=p_vdd lab=vdd}
C {devices/lab_pin.sym} -600 -160 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -600 -120 0 0 {name=p_vss lab=vss}
C {devices/lab_pin.sym} -600 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
T {REFERENCE} -200 -400 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=MREF l=4u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 200 -140 200 {lab=iref}
N -140 200 -140 150 {lab=iref}
N -140 150 -80 150 {lab=iref}
N -80 170 -80 150 {lab=iref}
C {devices/lab_pin.sym} -80 150 0 1 {name=l13 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -80 200 0 1 {name=l14 sig_type=std_logic lab=vss}
N -80 230 -80 260 {lab=vss}
C {devices/lab_pin.sym} -80 260 0 0 {name=l15 sig_type=std_logic lab=vss}
T {IREF diode, 14 units of 1u/4u at 3.57 uA each;} -260 260 0 0 0.18 0.18 {}
T {every mirror below counts these units} -260 280 0 0 0.18 0.18 {}
T {TRIM GATE} 140 -400 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MVBPT l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -30 220 -60 {lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 180 0 160 0 {lab=vbpt}
N 160 0 160 50 {lab=vbpt}
N 160 50 220 50 {lab=vbpt}
N 220 30 220 50 {lab=vbpt}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MSINKP l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 50 220 110 {lab=vbpt}
N 220 110 220 170 {lab=vbpt}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 200 0 1 {name=l19 sig_type=std_logic lab=vss}
N 220 230 220 260 {lab=vss}
C {devices/lab_pin.sym} 220 260 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 110 0 0 {name=l21 sig_type=std_logic lab=vbpt}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MVBPTLP l=1u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -30 380 -60 {lab=vdd}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 340 0 320 0 {lab=vbpt}
N 320 0 320 60 {lab=vbpt}
N 320 60 220 60 {lab=vbpt}
N 220 60 220 50 {lab=vbpt}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 120 0 0 {name=MSWLP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 30 380 90 {lab=vbptlp}
C {devices/lab_pin.sym} 380 90 0 1 {name=l24 sig_type=std_logic lab=vbptlp}
C {devices/lab_pin.sym} 340 120 0 0 {name=l25 sig_type=std_logic lab=hg}
C {devices/lab_pin.sym} 380 120 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 380 150 380 170 {lab=vbpt}
N 380 170 220 170 {lab=vbpt}
T {Six trim units as the vbpt diode in HG and 16 in LP, fed 3 units (10.7 uA):} 120 440 0 0 0.18 0.18 {}
T {LP runs M2 at 0.41 of HG (3.05 and 1.25 mA at code 0, tt)} 120 460 0 0 0.18 0.18 {}
T {MSWLP adds the ten LP units} 420 130 0 0 0.18 0.18 {}
T {M2 SERVO} 560 -400 0 0 0.35 0.35 {}
T {t2 is VDD less a 160x copy of RL2 and Msw carrying 7/15 of itrim, so it sits where d2 sits.} 560 300 0 0 0.18 0.18 {}
T {The amplifier below moves vb2 until d2r, the drain of M2r on its own 40x copy, matches t2.} 560 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MDIODE2 l=16u w=90u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 100 560 100 {lab=itrim}
N 560 100 560 50 {lab=itrim}
N 560 50 620 50 {lab=itrim}
N 620 70 620 50 {lab=itrim}
C {devices/lab_pin.sym} 520 50 0 0 {name=l27 sig_type=std_logic lab=itrim}
N 520 50 580 50 {lab=itrim}
N 580 50 620 50 {lab=itrim}
C {devices/lab_pin.sym} 620 100 0 1 {name=l28 sig_type=std_logic lab=vss}
N 620 130 620 160 {lab=vss}
C {devices/lab_pin.sym} 620 160 0 0 {name=l29 sig_type=std_logic lab=vss}
T {itrim diode, 15 units of 6u/16u; the long units keep the} 480 220 0 0 0.18 0.18 {}
T {7/15 copy steady as t2 falls with the code} 480 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MSINK2 l=16u w=42u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 100 0 0 {name=l30 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 780 100 0 1 {name=l31 sig_type=std_logic lab=vss}
N 780 130 780 160 {lab=vss}
C {devices/lab_pin.sym} 780 160 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 780 -20 0 0 {name=RREFA w=0.5e-6 l=33.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 10 780 40 {lab=t2}
N 780 40 780 70 {lab=t2}
C {devices/lab_pin.sym} 780 40 0 1 {name=l33 sig_type=std_logic lab=t2}
C {sg13g2_pr/rppd.sym} 780 -130 0 0 {name=RREFB w=0.5e-6 l=17.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 -100 780 -50 {lab=midref}
N 780 -160 780 -190 {lab=vdd}
C {devices/lab_pin.sym} 780 -190 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l35 sig_type=std_logic lab=midref}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -130 0 0 {name=MSWREF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 -50 900 -50 {lab=midref}
N 900 -50 900 -100 {lab=midref}
N 780 -160 900 -160 {lab=vdd}
C {devices/lab_pin.sym} 860 -130 0 0 {name=l36 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {RREFA, RREFB and MSWREF: four times RCA, RCB and MSWR in lna_cs} 800 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1000 70 0 0 {name=RDIVT1 w=0.5e-6 l=472.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 40 1000 40 {lab=t2}
C {sg13g2_pr/rppd.sym} 1000 180 0 0 {name=RDIVT2 w=0.5e-6 l=314.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1000 100 1000 150 {lab=senst}
N 1000 210 1000 240 {lab=vss}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l39 sig_type=std_logic lab=senst}
T {240k and 160k: 0.4 of t2, four times} 1020 110 0 0 0.18 0.18 {}
T {the impedance of the d2r divider} 1020 130 0 0 0.18 0.18 {}
T {SERVO AMPLIFIER} 1200 -400 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 1240 -220 0 0 {name=RDIVD1 w=0.5e-6 l=117.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1140 -280 1240 -280 {lab=d2r}
N 1240 -280 1240 -250 {lab=d2r}
C {devices/lab_pin.sym} 1140 -280 0 0 {name=l40 sig_type=std_logic lab=d2r}
C {sg13g2_pr/rppd.sym} 1240 -110 0 0 {name=RDIVD2 w=0.5e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1240 -190 1240 -140 {lab=sensd}
N 1240 -80 1240 -50 {lab=vss}
C {devices/lab_pin.sym} 1240 -50 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -140 0 0 {name=l42 sig_type=std_logic lab=sensd}
C {sg13g2_pr/cap_cmim.sym} 1340 -220 0 0 {name=CDIV model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 1340 -250 1340 -260 {lab=sensd}
N 1340 -260 1300 -260 {lab=sensd}
N 1300 -260 1300 -160 {lab=sensd}
N 1300 -160 1240 -160 {lab=sensd}
N 1240 -160 1240 -190 {lab=sensd}
N 1240 -280 1380 -280 {lab=d2r}
N 1380 -280 1380 -180 {lab=d2r}
N 1380 -180 1340 -180 {lab=d2r}
N 1340 -180 1340 -190 {lab=d2r}
T {d2r divider, 60k over 40k; CDIV matches the} 1130 -60 0 0 0.18 0.18 {}
T {divider to the input gates, bottom plate on d2r} 1130 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 -330 1520 -360 {lab=vdd}
C {devices/lab_pin.sym} 1520 -360 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1480 -300 1460 -300 {lab=pbias}
N 1460 -300 1460 -250 {lab=pbias}
N 1460 -250 1520 -250 {lab=pbias}
N 1520 -270 1520 -250 {lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -160 0 0 {name=MSINKB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -250 1520 -190 {lab=pbias}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=l45 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l46 sig_type=std_logic lab=vss}
N 1520 -130 1520 -100 {lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l48 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=MTAIL l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 -330 1700 -360 {lab=vdd}
C {devices/lab_pin.sym} 1700 -360 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -160 0 0 {name=MINA l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -160 0 0 {name=MINB l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 -270 1700 -220 {lab=tail}
N 1700 -220 1640 -220 {lab=tail}
N 1640 -220 1640 -190 {lab=tail}
N 1700 -220 1800 -220 {lab=tail}
N 1800 -220 1800 -190 {lab=tail}
C {devices/lab_pin.sym} 1700 -220 0 1 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1600 -160 0 0 {name=l53 sig_type=std_logic lab=sensd}
C {devices/lab_pin.sym} 1760 -160 0 0 {name=l54 sig_type=std_logic lab=senst}
C {devices/lab_pin.sym} 1640 -160 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -160 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 0 0 0 {name=MLA l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 0 0 0 {name=MLB l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 0 1580 0 {lab=na}
N 1580 0 1580 -50 {lab=na}
N 1580 -50 1640 -50 {lab=na}
N 1640 -30 1640 -50 {lab=na}
N 1640 -130 1640 -50 {lab=na}
C {devices/lab_pin.sym} 1640 -50 0 1 {name=l57 sig_type=std_logic lab=na}
N 1760 0 1740 0 {lab=nb}
N 1740 0 1740 -50 {lab=nb}
N 1740 -50 1800 -50 {lab=nb}
N 1800 -30 1800 -50 {lab=nb}
N 1800 -130 1800 -50 {lab=nb}
C {devices/lab_pin.sym} 1800 -50 0 1 {name=l58 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l60 sig_type=std_logic lab=vss}
N 1640 30 1640 60 {lab=vss}
C {devices/lab_pin.sym} 1640 60 0 0 {name=l61 sig_type=std_logic lab=vss}
N 1800 30 1800 60 {lab=vss}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l62 sig_type=std_logic lab=vss}
T {PMOS pair on 0.4 of d2r and t2, so the inputs stay} 1560 90 0 0 0.18 0.18 {}
T {in range from 0.39 to 1.13 V of d2; 3.6 uA a side} 1560 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -300 0 0 {name=MPD l=4u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1980 -330 1980 -360 {lab=vdd}
C {devices/lab_pin.sym} 1980 -360 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 1 {name=l64 sig_type=std_logic lab=vdd}
N 1940 -300 1920 -300 {lab=pm}
N 1920 -300 1920 -250 {lab=pm}
N 1920 -250 1980 -250 {lab=pm}
N 1980 -270 1980 -250 {lab=pm}
C {devices/lab_pin.sym} 1980 -250 0 1 {name=l65 sig_type=std_logic lab=pm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -160 0 0 {name=MCASM l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 -250 1980 -190 {lab=pm}
C {devices/lab_pin.sym} 1940 -160 0 0 {name=l66 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1980 -160 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=MMIDN l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1980 -130 1980 -30 {lab=nm}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l68 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l69 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l70 sig_type=std_logic lab=vss}
N 1980 30 1980 60 {lab=vss}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l71 sig_type=std_logic lab=vss}
T {MCASM holds MMIDN near the VDS of MLB,} 1900 70 0 0 0.18 0.18 {}
T {which took the offset at ff_hot, LP, code 0 from 13 to 2 mV} 1900 90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -300 0 0 {name=MOUTP l=4u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2160 -330 2160 -360 {lab=vdd}
C {devices/lab_pin.sym} 2160 -360 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l73 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 2160 -300 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 0 0 0 {name=MOUTN l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l75 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l76 sig_type=std_logic lab=vss}
N 2160 30 2160 60 {lab=vss}
C {devices/lab_pin.sym} 2160 60 0 0 {name=l77 sig_type=std_logic lab=vss}
N 2160 -270 2160 -130 {lab=vb2}
N 2160 -130 2160 -30 {lab=vb2}
N 2160 -130 2280 -130 {lab=vb2}
C {devices/lab_pin.sym} 2280 -130 0 1 {name=l78 sig_type=std_logic lab=vb2}
C {sg13g2_pr/cap_cmim.sym} 2240 -50 0 0 {name=CDEC2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 2240 -130 2240 -80 {lab=vb2}
N 2240 -20 2240 10 {lab=vss}
C {devices/lab_pin.sym} 2240 10 0 0 {name=l79 sig_type=std_logic lab=vss}
T {Outputs at four times the pair current slew} 2180 40 0 0 0.18 0.18 {}
T {vb2 and Cd at up to 28 uA} 2180 60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MPC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -330 2420 -360 {lab=vdd}
C {devices/lab_pin.sym} 2420 -360 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l81 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -160 0 0 {name=MVC l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -270 2420 -190 {lab=vc}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l83 sig_type=std_logic lab=vss}
N 2420 -130 2420 -100 {lab=vss}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l84 sig_type=std_logic lab=vss}
N 2380 -160 2360 -160 {lab=vc}
N 2360 -160 2360 -210 {lab=vc}
N 2360 -210 2420 -210 {lab=vc}
N 2420 -190 2420 -210 {lab=vc}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l85 sig_type=std_logic lab=vc}
T {vc for MCASM} 2440 -120 0 0 0.18 0.18 {}
T {M1 REPLICA} 2640 -400 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 2700 -300 0 0 {name=RH1 w=0.5e-6 l=88.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2700 -330 2700 -360 {lab=vdd}
C {devices/lab_pin.sym} 2700 -360 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -200 0 0 {name=MREF1 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2700 -270 2700 -230 {lab=h1}
C {devices/lab_pin.sym} 2700 -270 0 1 {name=l87 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 2700 -200 0 1 {name=l88 sig_type=std_logic lab=h1}
N 2660 -200 2640 -200 {lab=sh1}
N 2640 -200 2640 -150 {lab=sh1}
N 2640 -150 2700 -150 {lab=sh1}
N 2700 -170 2700 -150 {lab=sh1}
C {devices/lab_pin.sym} 2700 -150 0 1 {name=l89 sig_type=std_logic lab=sh1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -80 0 0 {name=MSINKH1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2700 -150 2700 -110 {lab=sh1}
C {devices/lab_pin.sym} 2660 -80 0 0 {name=l90 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2700 -80 0 1 {name=l91 sig_type=std_logic lab=vss}
N 2700 -50 2700 -20 {lab=vss}
C {devices/lab_pin.sym} 2700 -20 0 0 {name=l92 sig_type=std_logic lab=vss}
T {RH1 sets d1r at VDD less 0.16 V (3.57 uA in 44.8 kohm), as M1's d1;} 2580 300 0 0 0.18 0.18 {}
T {RF1 then feeds 24 uA, of which MPULL1 takes 3.57 uA through MSHIFT1.} 2580 320 0 0 0.18 0.18 {}
T {M1R, one 1 um finger, runs 20 uA; M1 reads 0.71 mA in HG and 0.69 mA in LP at tt, 0.67 to 0.72 mA over corners.} 2580 340 0 0 0.18 0.18 {}
T {RS1 copies the drop across Ls's 21 ohm to within 1 mV.} 2580 360 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2860 -300 0 0 {name=RF1 w=0.5e-6 l=12.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2860 -330 2860 -360 {lab=vdd}
C {devices/lab_pin.sym} 2860 -360 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -40 0 0 {name=M1R l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2860 -270 2860 -70 {lab=d1r}
C {devices/lab_pin.sym} 2860 -270 0 1 {name=l94 sig_type=std_logic lab=d1r}
C {devices/lab_pin.sym} 2820 -40 0 0 {name=l95 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 2860 -40 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2860 80 0 0 {name=RS1 w=0.5e-6 l=0.76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2860 -10 2860 50 {lab=s1r}
N 2860 110 2860 140 {lab=vss}
C {devices/lab_pin.sym} 2860 140 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 -10 0 1 {name=l98 sig_type=std_logic lab=s1r}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -60 0 0 {name=MSHIFT1 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2860 -220 3020 -220 {lab=d1r}
N 3020 -220 3020 -140 {lab=d1r}
N 3020 -140 3020 -90 {lab=d1r}
C {devices/lab_pin.sym} 2980 -60 0 0 {name=l99 sig_type=std_logic lab=sh1}
C {devices/lab_pin.sym} 3020 -60 0 1 {name=l100 sig_type=std_logic lab=d1r}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 120 0 0 {name=MPULL1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 120 0 0 {name=l101 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3020 120 0 1 {name=l102 sig_type=std_logic lab=vss}
N 3020 150 3020 180 {lab=vss}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l103 sig_type=std_logic lab=vss}
N 3020 -30 3020 30 {lab=vb1}
N 3020 30 3020 90 {lab=vb1}
N 3020 30 3140 30 {lab=vb1}
C {devices/lab_pin.sym} 3140 30 0 1 {name=l104 sig_type=std_logic lab=vb1}
C {sg13g2_pr/cap_cmim.sym} 3100 90 0 0 {name=CDEC1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 3100 30 3100 60 {lab=vb1}
N 3100 120 3100 150 {lab=vss}
C {devices/lab_pin.sym} 3100 150 0 0 {name=l105 sig_type=std_logic lab=vss}
T {M3B REPLICA} 3340 -400 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 3400 -300 0 0 {name=RH3 w=0.5e-6 l=54.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3400 -330 3400 -360 {lab=vdd}
C {devices/lab_pin.sym} 3400 -360 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -200 0 0 {name=MREF3 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3400 -270 3400 -230 {lab=h3}
C {devices/lab_pin.sym} 3400 -270 0 1 {name=l107 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 3400 -200 0 1 {name=l108 sig_type=std_logic lab=h3}
N 3360 -200 3340 -200 {lab=sh3}
N 3340 -200 3340 -150 {lab=sh3}
N 3340 -150 3400 -150 {lab=sh3}
N 3400 -170 3400 -150 {lab=sh3}
C {devices/lab_pin.sym} 3400 -150 0 1 {name=l109 sig_type=std_logic lab=sh3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 -80 0 0 {name=MSINKH3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3400 -150 3400 -110 {lab=sh3}
C {devices/lab_pin.sym} 3360 -80 0 0 {name=l110 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3400 -80 0 1 {name=l111 sig_type=std_logic lab=vss}
N 3400 -50 3400 -20 {lab=vss}
C {devices/lab_pin.sym} 3400 -20 0 0 {name=l112 sig_type=std_logic lab=vss}
T {A stack of one-finger copies of M3a and M3b, with M3AR's gate on VDD} 3280 420 0 0 0.18 0.18 {}
T {like the follower, so s3r sits at VDD less VGS like sum (within 0.014 V).} 3280 440 0 0 0.18 0.18 {}
T {RF3 alone in LP, RF3 and RF3HG in HG, both with a 0.1 V drop set by RH3.} 3280 460 0 0 0.18 0.18 {}
T {M3b reads 1.47 mA in HG and 0.97 mA in LP at tt, 1.35 to 1.58 mA in HG over corners.} 3280 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3560 -320 0 0 {name=RF3 w=0.5e-6 l=11.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3560 -350 3560 -380 {lab=vdd}
C {devices/lab_pin.sym} 3560 -380 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -220 0 0 {name=MSWF3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3560 -290 3560 -250 {lab=f3}
C {devices/lab_pin.sym} 3560 -250 0 1 {name=l114 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 3520 -220 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3560 -220 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 3700 -320 0 0 {name=RF3HG w=0.5e-6 l=41.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3700 -350 3700 -380 {lab=vdd}
C {devices/lab_pin.sym} 3700 -380 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -220 0 0 {name=MSWF3HG l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3700 -290 3700 -250 {lab=f3hg}
C {devices/lab_pin.sym} 3700 -250 0 1 {name=l118 sig_type=std_logic lab=f3hg}
C {devices/lab_pin.sym} 3660 -220 0 0 {name=l119 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 3700 -220 0 1 {name=l120 sig_type=std_logic lab=vdd}
N 3560 -190 3560 -170 {lab=t3}
N 3700 -190 3700 -170 {lab=t3}
N 3560 -170 3700 -170 {lab=t3}
C {devices/lab_pin.sym} 3560 -170 0 0 {name=l121 sig_type=std_logic lab=t3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -110 0 0 {name=M3AR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3560 -170 3560 -140 {lab=t3}
C {devices/lab_pin.sym} 3520 -110 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3560 -110 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 10 0 0 {name=M3BR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3560 -80 3560 -20 {lab=s3r}
C {devices/lab_pin.sym} 3520 10 0 0 {name=l124 sig_type=std_logic lab=vb3}
C {devices/lab_pin.sym} 3560 10 0 1 {name=l125 sig_type=std_logic lab=vss}
N 3560 40 3560 70 {lab=vss}
C {devices/lab_pin.sym} 3560 70 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3560 -80 0 1 {name=l127 sig_type=std_logic lab=s3r}
T {MSWF3 is always on and matches MSWF3HG} 3720 -250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -60 0 0 {name=MSHIFT3 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3700 -170 3860 -170 {lab=t3}
N 3860 -170 3860 -140 {lab=t3}
N 3860 -140 3860 -90 {lab=t3}
C {devices/lab_pin.sym} 3820 -60 0 0 {name=l128 sig_type=std_logic lab=sh3}
C {devices/lab_pin.sym} 3860 -60 0 1 {name=l129 sig_type=std_logic lab=t3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 120 0 0 {name=MPULL3 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 120 0 0 {name=l130 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3860 120 0 1 {name=l131 sig_type=std_logic lab=vss}
N 3860 150 3860 180 {lab=vss}
C {devices/lab_pin.sym} 3860 180 0 0 {name=l132 sig_type=std_logic lab=vss}
N 3860 -30 3860 30 {lab=vb3}
N 3860 30 3860 90 {lab=vb3}
N 3860 30 3980 30 {lab=vb3}
C {devices/lab_pin.sym} 3980 30 0 1 {name=l133 sig_type=std_logic lab=vb3}
C {sg13g2_pr/cap_cmim.sym} 3940 90 0 0 {name=CDEC3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 3940 30 3940 60 {lab=vb3}
N 3940 120 3940 150 {lab=vss}
C {devices/lab_pin.sym} 3940 150 0 0 {name=l134 sig_type=std_logic lab=vss}
T {M5 REPLICA} 4140 -400 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 4200 -300 0 0 {name=RH5 w=0.5e-6 l=32.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 4200 -330 4200 -360 {lab=vdd}
C {devices/lab_pin.sym} 4200 -360 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 -200 0 0 {name=MREF5 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4200 -270 4200 -230 {lab=h5}
C {devices/lab_pin.sym} 4200 -270 0 1 {name=l136 sig_type=std_logic lab=h5}
C {devices/lab_pin.sym} 4200 -200 0 1 {name=l137 sig_type=std_logic lab=h5}
N 4160 -200 4140 -200 {lab=sh5}
N 4140 -200 4140 -150 {lab=sh5}
N 4140 -150 4200 -150 {lab=sh5}
N 4200 -170 4200 -150 {lab=sh5}
C {devices/lab_pin.sym} 4200 -150 0 1 {name=l138 sig_type=std_logic lab=sh5}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 -80 0 0 {name=MSINKH5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4200 -150 4200 -110 {lab=sh5}
C {devices/lab_pin.sym} 4160 -80 0 0 {name=l139 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 4200 -80 0 1 {name=l140 sig_type=std_logic lab=vss}
N 4200 -50 4200 -20 {lab=vss}
C {devices/lab_pin.sym} 4200 -20 0 0 {name=l141 sig_type=std_logic lab=vss}
T {d5r sits 0.06 V under VDD, within 0.055 V of M5's drain on its choke in both modes.} 4080 540 0 0 0.18 0.18 {}
T {RF5 alone in LP, RF5 and RF5HG in HG; MPULL5 takes 7.1 uA through MSHIFT5.} 4080 560 0 0 0.18 0.18 {}
T {RF5HG sets M5's extra current in HG, for HG S21 at 2 GHz at the low supply.} 4080 580 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 4360 -320 0 0 {name=RF5 w=0.5e-6 l=5.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 4360 -350 4360 -380 {lab=vdd}
C {devices/lab_pin.sym} 4360 -380 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -220 0 0 {name=MSWF5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4360 -290 4360 -250 {lab=f5}
C {devices/lab_pin.sym} 4360 -250 0 1 {name=l143 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} 4320 -220 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4360 -220 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 4500 -320 0 0 {name=RF5HG w=0.5e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 4500 -350 4500 -380 {lab=vdd}
C {devices/lab_pin.sym} 4500 -380 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -220 0 0 {name=MSWF5HG l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4500 -290 4500 -250 {lab=f5hg}
C {devices/lab_pin.sym} 4500 -250 0 1 {name=l147 sig_type=std_logic lab=f5hg}
C {devices/lab_pin.sym} 4460 -220 0 0 {name=l148 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 4500 -220 0 1 {name=l149 sig_type=std_logic lab=vdd}
N 4360 -190 4360 -170 {lab=d5r}
N 4500 -190 4500 -170 {lab=d5r}
N 4360 -170 4500 -170 {lab=d5r}
C {devices/lab_pin.sym} 4360 -170 0 0 {name=l150 sig_type=std_logic lab=d5r}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 -110 0 0 {name=M5R l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4360 -170 4360 -140 {lab=d5r}
C {devices/lab_pin.sym} 4320 -110 0 0 {name=l151 sig_type=std_logic lab=vb5}
C {devices/lab_pin.sym} 4360 -110 0 1 {name=l152 sig_type=std_logic lab=vss}
N 4360 -80 4360 -50 {lab=vss}
C {devices/lab_pin.sym} 4360 -50 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -60 0 0 {name=MSHIFT5 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4500 -170 4660 -170 {lab=d5r}
N 4660 -170 4660 -140 {lab=d5r}
N 4660 -140 4660 -90 {lab=d5r}
C {devices/lab_pin.sym} 4620 -60 0 0 {name=l154 sig_type=std_logic lab=sh5}
C {devices/lab_pin.sym} 4660 -60 0 1 {name=l155 sig_type=std_logic lab=d5r}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 120 0 0 {name=MPULL5 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 120 0 0 {name=l156 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 4660 120 0 1 {name=l157 sig_type=std_logic lab=vss}
N 4660 150 4660 180 {lab=vss}
C {devices/lab_pin.sym} 4660 180 0 0 {name=l158 sig_type=std_logic lab=vss}
N 4660 -30 4660 30 {lab=vb5}
N 4660 30 4660 90 {lab=vb5}
N 4660 30 4780 30 {lab=vb5}
C {devices/lab_pin.sym} 4780 30 0 1 {name=l159 sig_type=std_logic lab=vb5}
C {sg13g2_pr/cap_cmim.sym} 4740 90 0 0 {name=CDEC5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 4740 30 4740 60 {lab=vb5}
N 4740 120 4740 150 {lab=vss}
C {devices/lab_pin.sym} 4740 150 0 0 {name=l160 sig_type=std_logic lab=vss}
T {MODE} 5000 -400 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -300 0 0 {name=MMODEUP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5020 -330 5020 -360 {lab=vdd}
C {devices/lab_pin.sym} 5020 -360 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4980 -300 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5020 -300 0 1 {name=l163 sig_type=std_logic lab=vdd}
N 5020 -270 5020 -200 {lab=mode}
C {devices/lab_pin.sym} 5020 -200 0 0 {name=l164 sig_type=std_logic lab=mode}
T {Weak pull-up, an open pin reads HG} 4960 -240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -260 0 0 {name=MINVBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5220 -290 5220 -320 {lab=vdd}
C {devices/lab_pin.sym} 5220 -320 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 -260 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -120 0 0 {name=MINVBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5220 -120 0 1 {name=l167 sig_type=std_logic lab=vss}
N 5220 -90 5220 -60 {lab=vss}
C {devices/lab_pin.sym} 5220 -60 0 0 {name=l168 sig_type=std_logic lab=vss}
N 5020 -200 5160 -200 {lab=mode}
N 5160 -200 5160 -260 {lab=mode}
N 5160 -260 5180 -260 {lab=mode}
N 5160 -200 5160 -120 {lab=mode}
N 5160 -120 5180 -120 {lab=mode}
N 5220 -230 5220 -190 {lab=modeb}
N 5220 -190 5220 -150 {lab=modeb}
N 5220 -190 5340 -190 {lab=modeb}
C {devices/lab_pin.sym} 5220 -190 0 1 {name=l169 sig_type=std_logic lab=modeb}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -260 0 0 {name=MINVHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5420 -290 5420 -320 {lab=vdd}
C {devices/lab_pin.sym} 5420 -320 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5420 -260 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -120 0 0 {name=MINVHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -120 0 1 {name=l172 sig_type=std_logic lab=vss}
N 5420 -90 5420 -60 {lab=vss}
C {devices/lab_pin.sym} 5420 -60 0 0 {name=l173 sig_type=std_logic lab=vss}
N 5340 -190 5360 -190 {lab=modeb}
N 5360 -190 5360 -260 {lab=modeb}
N 5360 -260 5380 -260 {lab=modeb}
N 5360 -190 5360 -120 {lab=modeb}
N 5360 -120 5380 -120 {lab=modeb}
N 5420 -230 5420 -190 {lab=hg}
N 5420 -190 5420 -150 {lab=hg}
C {devices/lab_pin.sym} 5420 -190 0 1 {name=l174 sig_type=std_logic lab=hg}
T {modeb drives the RL2 switch in lna_cs, hg the LP units of vbpt} 5080 -40 0 0 0.18 0.18 {}
T {WIRE LOAD ESTIMATES} 5000 100 0 0 0.35 0.35 {}
C {devices/capa.sym} 5000 200 0 0 {name=CROUTE0 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 5000 170 0 0 {name=l175 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 5000 230 0 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5100 200 0 0 {name=CROUTE1 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 5100 170 0 0 {name=l177 sig_type=std_logic lab=vbpt}
C {devices/lab_pin.sym} 5100 230 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5200 200 0 0 {name=CROUTE2 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 5200 170 0 0 {name=l179 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 5200 230 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5300 200 0 0 {name=CROUTE3 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 5300 170 0 0 {name=l181 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 5300 230 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5400 200 0 0 {name=CROUTE4 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 5400 170 0 0 {name=l183 sig_type=std_logic lab=vb3}
C {devices/lab_pin.sym} 5400 230 0 0 {name=l184 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5500 200 0 0 {name=CROUTE5 m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 5500 170 0 0 {name=l185 sig_type=std_logic lab=vb5}
C {devices/lab_pin.sym} 5500 230 0 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5600 200 0 0 {name=CROUTE6 m=1 value=1f lvs_ignore=open}
C {devices/lab_pin.sym} 5600 170 0 0 {name=l187 sig_type=std_logic lab=d2r}
C {devices/lab_pin.sym} 5600 230 0 0 {name=l188 sig_type=std_logic lab=vss}
T {Route estimates; the 1 fF on d2r is the CDIV bottom plate} 5000 260 0 0 0.18 0.18 {}
