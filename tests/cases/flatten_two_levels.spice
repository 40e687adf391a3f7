* two levels of subcircuits on kit devices, for the flattener
.subckt stage in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XR1 vdd out vss rppd w=2u l=0.8u m=1 b=0
Cw out vss 3.5f
.ends
.subckt peak_null rfin rfout vdd vss iref mode code0 code1 code2
xa rfin mid vdd vss stage
xb mid rfout vdd vss stage
ls rfin nls 8.4n
rls nls vss 21.1
.ends
