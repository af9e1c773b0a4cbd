* Suklat wiring test: a block with known capacitors on two differential nets
.subckt wiringcase vdd vss inp inn
X0 a_1_1# inp tail vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=4.6u w=2u l=0.13u
C0 inp vss 10f
C1 inn vss 11f
C2 inp inn 2f
C3 inp a_1_1# 0.5f $ **FLOATING
C4 vdd inn 1.5f
.ends
