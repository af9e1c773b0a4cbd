* Suklat merge test: a flat extraction with three parallel nMOS fingers, one drawn source first
.subckt mergecase
X0 out in vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=4.6u w=2u l=0.13u
X1 vss in out vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.4p ps=2.4u w=2u l=0.13u
X2 out in vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.8p
+ ps=5.0u w=2u l=0.13u
X3 out in vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u
X4 out vss vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=2u l=0.13u
X5 out in vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=2u l=0.5u
C0 out vss 1.5f
C1 in out 0.2f
.ends
