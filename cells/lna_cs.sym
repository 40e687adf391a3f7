v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40 -110 0 0 0.3 0.3 {}
T {@name} -40 -130 0 0 0.2 0.2 {}
L 4 -130 -90 130 -90 {}
L 4 -130 90 130 90 {}
L 4 -130 -90 -130 90 {}
L 4 130 -90 130 90 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=x dir=inout}
L 4 -150 -70 -130 -70 {}
T {x} -125 -74 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=d2 dir=inout}
L 4 130 -70 150 -70 {}
T {d2} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=ld2 dir=inout}
L 4 130 -50 150 -50 {}
T {ld2} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vb2 dir=inout}
L 4 -150 -30 -130 -30 {}
T {vb2} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=d2r dir=inout}
L 4 130 -10 150 -10 {}
T {d2r} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=modeb dir=inout}
L 4 -150 10 -130 10 {}
T {modeb} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=vdd dir=inout}
L 4 -150 50 -130 50 {}
T {vdd} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=vss dir=inout}
L 4 -150 70 -130 70 {}
T {vss} -125 66 0 0 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=g2 dir=inout}
L 4 130 70 150 70 {}
T {g2} 125 66 0 1 0.2 0.2 {}
