* extracted-style flat core with a coupling capacitor between two RF nets
.subckt lna_core x d1 d2 sum vdd vss
X0 d1 g1 x vss sg13_lv_nmos w=5u l=0.13u
C0 x vss 12.5f
C1 d1 vss 3e-15
C2 d1 d2 1.5f
C3 d2 vss 20f
C4 sum vss 4f
C5 vdd vss 100f
.ends
