v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA CORE: the drawn leaf. Input CG stage, cancelling CS stage, summing stage and trim DAC;
layout/lna_core.tcl draws this sheet as one layout, so that x, d1, d2, sum and itrim are real wires} -300 -220 0 0 0.3 0.3 {}
C {lna_cg.sym} 0 0 0 0 {name=xcg}
C {lna_cs.sym} 0 300 0 0 {name=xcs}
C {lna_sum.sym} 500 0 0 0 {name=xsum}
C {lna_trim.sym} 500 300 0 0 {name=xtrim}
T {d1: M1's drain into C3a, the node most sensitive to wiring} 160 -110 0 0 0.2 0.2 {}
N 150 -70 350 -70 {lab=d1}
C {devices/lab_wire.sym} 250 -70 0 0 {name=l1 lab=d1}
N 150 -50 250 -50 {lab=d2}
N 250 -50 350 -50 {lab=d2}
N 250 -50 250 230 {lab=d2}
N 150 230 250 230 {lab=d2}
C {devices/lab_wire.sym} 250 100 3 0 {name=l2 lab=d2}
N -300 -70 -250 -70 {lab=x}
N -250 -70 -150 -70 {lab=x}
N -250 -70 -250 230 {lab=x}
N -250 230 -150 230 {lab=x}
C {devices/iopin.sym} -300 -70 0 1 {name=p1 lab=x}
N 150 -30 200 -30 {lab=ld1}
C {devices/iopin.sym} 200 -30 0 0 {name=p2 lab=ld1}
N 150 250 200 250 {lab=ld2}
C {devices/iopin.sym} 200 250 0 0 {name=p3 lab=ld2}
N -150 -10 -200 -10 {lab=vb1}
C {devices/iopin.sym} -200 -10 0 1 {name=p4 lab=vb1}
N -150 270 -200 270 {lab=vb2}
C {devices/iopin.sym} -200 270 0 1 {name=p5 lab=vb2}
N 150 290 200 290 {lab=d2r}
C {devices/iopin.sym} 200 290 0 0 {name=p6 lab=d2r}
N -150 10 -200 10 {lab=modeb}
C {devices/iopin.sym} -200 10 0 1 {name=p7 lab=modeb}
N -150 310 -200 310 {lab=modeb}
C {devices/lab_pin.sym} -200 310 0 0 {name=l3 lab=modeb}
N 650 -70 700 -70 {lab=sum}
C {devices/iopin.sym} 700 -70 0 0 {name=p8 lab=sum}
N 350 -10 300 -10 {lab=vb3}
C {devices/iopin.sym} 300 -10 0 1 {name=p9 lab=vb3}
N 350 230 300 230 {lab=vbpt}
C {devices/iopin.sym} 300 230 0 1 {name=p10 lab=vbpt}
N 350 250 320 250 {lab=code0}
C {devices/iopin.sym} 320 250 0 1 {name=p11 lab=code0}
N 350 270 320 270 {lab=code1}
C {devices/iopin.sym} 320 270 0 1 {name=p12 lab=code1}
N 350 290 320 290 {lab=code2}
C {devices/iopin.sym} 320 290 0 1 {name=p13 lab=code2}
N 650 230 700 230 {lab=itrim}
C {devices/iopin.sym} 700 230 0 0 {name=p14 lab=itrim}
N -150 50 -200 50 {lab=vdd}
C {devices/iopin.sym} -200 50 0 1 {name=p15 lab=vdd}
N -150 70 -200 70 {lab=vss}
C {devices/iopin.sym} -200 70 0 1 {name=p16 lab=vss}
N -150 350 -200 350 {lab=vdd}
C {devices/lab_pin.sym} -200 350 0 0 {name=l4 lab=vdd}
N -150 370 -200 370 {lab=vss}
C {devices/lab_pin.sym} -200 370 0 0 {name=l5 lab=vss}
N 350 50 300 50 {lab=vdd}
C {devices/lab_pin.sym} 300 50 0 0 {name=l6 lab=vdd}
N 350 70 300 70 {lab=vss}
C {devices/lab_pin.sym} 300 70 0 0 {name=l7 lab=vss}
N 350 350 300 350 {lab=vdd}
C {devices/lab_pin.sym} 300 350 0 0 {name=l8 lab=vdd}
N 350 370 300 370 {lab=vss}
C {devices/lab_pin.sym} 300 370 0 0 {name=l9 lab=vss}
T {gate nets named at this level for the benches' probes} 160 90 0 0 0.2 0.2 {}
N 150 70 200 70 {lab=g1}
C {devices/lab_pin.sym} 200 70 0 1 {name=l10 lab=g1}
N 150 370 200 370 {lab=g2}
C {devices/lab_pin.sym} 200 370 0 1 {name=l11 lab=g2}
N 650 30 700 30 {lab=g3a}
C {devices/lab_pin.sym} 700 30 0 1 {name=l12 lab=g3a}
N 650 50 700 50 {lab=g3}
C {devices/lab_pin.sym} 700 50 0 1 {name=l13 lab=g3}
