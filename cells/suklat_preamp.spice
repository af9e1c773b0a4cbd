* Suklat preamplifier

.subckt suklat_preamp vdd vss inp inn short eq outp outn vtail slow

* invert short
Xshort_inv_p short_b short vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xshort_inv_n short_b short vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* short the inputs
* The pMOS carries the switch at a 0.80 V common mode, where the nMOS has under 0.3 V of drive
* at 1.08 V. 72u keeps the switch near 100 ohm at slow_cold.
Xshort_n inp short inn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xshort_p inp short_b inn vdd sg13_lv_pmos w=72u l=0.13u ng=36 as=14.28p ad=13.68p ps=90.28u pd=85.68u

* steer the tail current
* 48u/0.3u is a compromise. A wider pair gains little more than gm/Id, because its output
* resistance falls, and its drain capacitance slows recovery within a 1 ns reset. It keeps
* gm at slow_cold within what a 100 uA DAC trims to 34 mV. Vgs plus tail Vds,sat is 0.65 V there.
Xin_p outn inp tail vss sg13_lv_nmos w=48u l=0.3u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
Xin_n outp inn tail vss sg13_lv_nmos w=48u l=0.3u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
Xtail tail vtail vss vss sg13_lv_nmos w=32u l=0.4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* load the outputs
* The fast load is 2.08 kohm at typical, not 2.3 kohm, so the drop stays under 0.35 V at
* slow_cold, where rppd is 9% higher and the tail runs slightly above 300 uA. The series
* section raises it 3.6 times in the slow range. That follows the tail current ratio the
* bias replica gives, rather than 4:1, so both ranges share one common mode.
Xload_p outp mid_p vss rppd w=1u l=7.5u b=0
Xload_n outn mid_n vss rppd w=1u l=7.5u b=0
Xseries_p mid_p vdd vss rppd w=1u l=21.1u b=0
Xseries_n mid_n vdd vss rppd w=1u l=21.1u b=0

* bypass the series section
* 24u holds the switch near 100 ohm at slow_cold, 5% of the fast load.
Xbypass_p mid_p slow vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
Xbypass_n mid_n slow vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* invert eq
Xeq_inv_p eq_b eq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xeq_inv_n eq_b eq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* equalise the outputs
* The pMOS does most of the work at a 0.73 to 1.0 V common mode.
Xeq_n outp eq outn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xeq_p outp eq_b outn vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* load the outputs with MIM
* 8u x 8u (about 100 fF) per side dilutes the latch's common kick, so the code-dependent
* DAC capacitance on one side turns less of it into a differential step
Xcap_p outp vss cap_cmim w=8u l=8u
Xcap_n outn vss cap_cmim w=8u l=8u

* estimate wire parasitics
Cw_outp outp vss 4f
Cw_outn outn vss 4f
Cw_tail tail vss 3f
Cw_mid_p mid_p vss 2f
Cw_mid_n mid_n vss 2f
Cw_short_b short_b vss 2f
Cw_eq_b eq_b vss 1f

.ends suklat_preamp
