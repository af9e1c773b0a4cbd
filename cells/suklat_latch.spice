* Suklat StrongARM latch
.subckt suklat_latch vdd vss clk outp outn lp ln

* buffer the clock
Xclk1n clk_bar clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xclk1p clk_bar clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xclk2n clk_buf clk_bar vss vss sg13_lv_nmos w=3u l=0.13u ng=2
+ as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xclk2p clk_buf clk_bar vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u

* switch the tail
Xtail tail clk_buf vss vss sg13_lv_nmos w=3u l=0.13u ng=2
+ as=1.02p ad=0.57p ps=7.36u pd=3.76u

* sense the inputs
* An area of 1.05 um2 keeps the pair's own offset near 5.4 mV sigma. The
* length of 0.35u sits in the reverse short-channel dip, so the pair still
* conducts with 0.73 V on its gates at slow_cold.
Xin_p pair_p outp tail vss sg13_lv_nmos w=3u l=0.35u ng=2
+ as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xin_n pair_n outn tail vss sg13_lv_nmos w=3u l=0.35u ng=2
+ as=1.02p ad=0.57p ps=7.36u pd=3.76u

* regenerate
* The lengths were picked by the measured time constant at slow_cold. The
* nMOS at 0.25u is near its lowest threshold from the reverse short-channel
* effect, and the pMOS gives the most current per gate capacitance at the
* minimum length.
Xcross_np lp ln pair_p vss sg13_lv_nmos w=3u l=0.25u ng=2
+ as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xcross_nn ln lp pair_n vss sg13_lv_nmos w=3u l=0.25u ng=2
+ as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xcross_pp lp ln vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xcross_pn ln lp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u

* precharge outputs and pair drains
* The devices must restore the losing side fully within a 1 ns reset.
* Smaller ones left a residue that favoured the previous decision by more
* than 10 mV at slow_cold; 0.6u on the pair drains still left 3 mV at typical.
Xpre_lp lp clk_buf vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpre_ln ln clk_buf vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpre_p pair_p clk_buf vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xpre_n pair_n clk_buf vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u

* estimate wire loads
Cw_clk_bar clk_bar vss 1f
Cw_clk_buf clk_buf vss 2f
Cw_tail tail vss 1f
Cw_pair_p pair_p vss 1f
Cw_pair_n pair_n vss 1f
.ends
