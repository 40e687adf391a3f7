* two-level core with wire loads on its nets, ports and inner
.subckt leaf a b vss
Cwa a vss 10f m=1
Cwb b vss 0.02p
XR a b vss rppd w=1e-6 l=2e-6
.ends
.subckt lna_core x sum vss
xone x d1 vss leaf
xtwo d1 sum vss leaf
Cwd1 d1 vss 4f
.ends
