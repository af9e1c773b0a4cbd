* Suklat merge test: the schematic of a two-transistor block
.subckt mergecase vdd vss in out
Xa out in vss vss sg13_lv_nmos w=6u l=0.13u ng=3
Xb out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
