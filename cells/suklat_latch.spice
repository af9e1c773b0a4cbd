* Suklat StrongARM latch

.subckt suklat_latch vdd vss clk outp outn lp ln

* switch the tail from the pin
* Driven straight from clk, so evaluation starts with the bench's 50 ps edge; a buffer cost
* 110 ps at slow_cold. 32u keeps the common discharge of lp and ln short there.
Xtail tail clk vss vss sg13_lv_nmos w=32u l=0.13u ng=16
+ as=6.68p ad=6.08p ps=42.68u pd=38.08u

* sense the inputs
* The length of 0.35u sits in the reverse short-channel dip, so the pair still conducts with
* 0.62 V on its gates at full code and slow_cold. Wider pairs cut the delay and raise the
* kickback; 24u is where the delay stops improving much.
Xin_p pair_p outp tail vss sg13_lv_nmos w=24u l=0.35u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u
Xin_n pair_n outn tail vss sg13_lv_nmos w=24u l=0.35u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u

* regenerate
* At 1.08 V and -20 C lp and ln dwell near mid-supply, where both pairs are near threshold. The
* nMOS at 0.25u is near its lowest threshold; wider pMOS only added load.
Xcross_np lp ln pair_p vss sg13_lv_nmos w=8u l=0.25u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xcross_nn ln lp pair_n vss sg13_lv_nmos w=8u l=0.25u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xcross_pp lp ln vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xcross_pn ln lp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u

* precharge outputs and pair drains
* The output latch releases the preamp equaliser only once lp and ln are back above its
* inverters' threshold, so these set how long into the reset phase the outputs stay shorted.
Xpre_lp lp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpre_ln ln clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpre_p pair_p clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpre_n pair_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends suklat_latch
