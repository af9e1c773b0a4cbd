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
* 32u/0.3u, not wider: the latch's kick reaches the 200 ohm source through the pair's
* gate-drain capacitance, and a wider pair gains little more than gm/Id. The trim DAC's
* full scale follows this pair's gm.
Xin_p outn inp tail vss sg13_lv_nmos w=32u l=0.3u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
Xin_n outp inn tail vss sg13_lv_nmos w=32u l=0.3u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
Xtail tail vtail ts vss sg13_lv_nmos w=32u l=0.4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* degenerate the tail in the slow range
* vtail is the same in both ranges, so its 3 pF decoupling never has to move at a range change.
* The resistor in the source sets about 57 uA at typical; the current rises with temperature,
* so the pair's transconductance varies less than its current.
Xslow_inv_p slowb slow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xslow_inv_n slowb slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdegen ts vss vss rppd w=1u l=6.9u b=0
Xfast ts slowb vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* load the outputs
* The fast load, about 1.8 kohm at typical, keeps the outputs near 0.7 V at slow_cold with
* the DAC at full scale, whose sink adds half its current to each load's drop; the latch is
* slower below that. The series section raises it about four times in the slow range.
Xload_p outp mid_p vss rppd w=1u l=6.5u b=0
Xload_n outn mid_n vss rppd w=1u l=6.5u b=0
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
* The capacitance dilutes the latch's common kick, so the code-dependent DAC capacitance on
* one side turns less of it into a differential step. 4u x 4u (about 27 fF) per side, beside
* about 13 fF of drawn wiring; 8u x 8u slowed the outputs by half again.
Xcap_p outp vss cap_cmim w=4u l=4u
Xcap_n outn vss cap_cmim w=4u l=4u

.ends suklat_preamp
