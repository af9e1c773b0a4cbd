* Suklat trim DAC
.subckt suklat_dac vdd vss vbn vbf side d7 d6 d5 d4 d3 d2 d1 d0 outp outn

* weighted unit sources
* Every finger is the 0.3u/1u unit of the bias block's diode, so bit k mirrors 2^k units;
* 1 um length for matching and output resistance (VA is only about 1.4 V even so).
Xunit7 tail7 vbn vss vss sg13_lv_nmos w=38.4u l=1u ng=128 as=7.386p ad=7.296p ps=88.24u pd=87.04u
Xunit6 tail6 vbn vss vss sg13_lv_nmos w=19.2u l=1u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u
Xunit5 tail5 vbn vss vss sg13_lv_nmos w=9.6u l=1u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u
Xunit4 tail4 vbn vss vss sg13_lv_nmos w=4.8u l=1u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
Xunit3 tail3 vbn vss vss sg13_lv_nmos w=2.4u l=1u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
Xunit2 tail2 vbn vss vss sg13_lv_nmos w=1.2u l=1u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
Xunit1 tail1 vbn vss vss sg13_lv_nmos w=0.6u l=1u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
Xunit0 tail0 vbn vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fill the unit array's spare pair
* Drain and source sit on vss, but the row's gate strap puts its gate on vbn, so it stays a device.
Xspare vss vbn vss vss sg13_lv_nmos w=0.6u l=1u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u

* hold the unit drains
* One cascode a bit, 156 nm a unit at 0.3 um (bits 1 and 0 at the 0.3u floor, bit 0 longer), holds
* tail k near 0.21 V whatever the summing and dump nodes do, so the unit current does not follow the
* code and a code step does not kick vbn through the units' gate-drain capacitance. The unit density
* keeps them in weak inversion, where 0.15 V across them holds a tail within a few mV.
Xcbit7 steer7 vcb tail7 vss sg13_lv_nmos w=20u l=0.3u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
Xcbit6 steer6 vcb tail6 vss sg13_lv_nmos w=10u l=0.3u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
Xcbit5 steer5 vcb tail5 vss sg13_lv_nmos w=5u l=0.3u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
Xcbit4 steer4 vcb tail4 vss sg13_lv_nmos w=2.5u l=0.3u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xcbit3 steer3 vcb tail3 vss sg13_lv_nmos w=1.25u l=0.3u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
Xcbit2 steer2 vcb tail2 vss sg13_lv_nmos w=0.62u l=0.3u ng=1 as=0.2108p ad=0.2108p ps=1.92u pd=1.92u
Xcbit1 steer1 vcb tail1 vss sg13_lv_nmos w=0.32u l=0.3u ng=1 as=0.1088p ad=0.1088p ps=1.32u pd=1.32u
Xcbit0 steer0 vcb tail0 vss sg13_lv_nmos w=0.3u l=0.58u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* steer each bit to sum or dump
* 20 nm a unit (0.3u floor): the held tails make the drop matter only for headroom, and every
* gate's channel charge lands on the summing node at a step, so the switches are as small as the
* drop allows (under 40 mV at full scale, slow_cold). Sum and dump switches are identical.
Xsum7 sum sg7 steer7 vss sg13_lv_nmos w=2.56u l=0.13u ng=1 as=0.8704p ad=0.8704p ps=5.8u pd=5.8u
Xdump7 dump dg7 steer7 vss sg13_lv_nmos w=2.56u l=0.13u ng=1 as=0.8704p ad=0.8704p ps=5.8u pd=5.8u
Xsum6 sum sg6 steer6 vss sg13_lv_nmos w=1.28u l=0.13u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
Xdump6 dump dg6 steer6 vss sg13_lv_nmos w=1.28u l=0.13u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
Xsum5 sum sg5 steer5 vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
Xdump5 dump dg5 steer5 vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
Xsum4 sum sg4 steer4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdump4 dump dg4 steer4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsum3 sum sg3 steer3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdump3 dump dg3 steer3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsum2 sum sg2 steer2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdump2 dump dg2 steer2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsum1 sum sg1 steer1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdump1 dump dg1 steer1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsum0 sum sg0 steer0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdump0 dump dg0 steer0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive the switch gates, make before break
* An inverter and two cross-coupled NAND gates a bit: the gate that turns on rises one NAND delay before
* the other falls, in both directions, so a unit's drain is never left open. Bits 7 and 6 drive more gate.
Xinvn7 db7 d7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xinvp7 db7 d7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpa7 sg7 db7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsgpb7 sg7 dg7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsgna7 sg7 db7 sgm7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsgnb7 sgm7 dg7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdgpa7 dg7 d7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdgpb7 dg7 sg7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdgna7 dg7 d7 dgm7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdgnb7 dgm7 sg7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvn6 db6 d6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xinvp6 db6 d6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpa6 sg6 db6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsgpb6 sg6 dg6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsgna6 sg6 db6 sgm6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsgnb6 sgm6 dg6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdgpa6 dg6 d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdgpb6 dg6 sg6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdgna6 dg6 d6 dgm6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdgnb6 dgm6 sg6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinvn5 db5 d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xinvp5 db5 d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpa5 sg5 db5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpb5 sg5 dg5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgna5 sg5 db5 sgm5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgnb5 sgm5 dg5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpa5 dg5 d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpb5 dg5 sg5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgna5 dg5 d5 dgm5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgnb5 dgm5 sg5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xinvn4 db4 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xinvp4 db4 d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpa4 sg4 db4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpb4 sg4 dg4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgna4 sg4 db4 sgm4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgnb4 sgm4 dg4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpa4 dg4 d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpb4 dg4 sg4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgna4 dg4 d4 dgm4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgnb4 dgm4 sg4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xinvn3 db3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xinvp3 db3 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpa3 sg3 db3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpb3 sg3 dg3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgna3 sg3 db3 sgm3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgnb3 sgm3 dg3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpa3 dg3 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpb3 dg3 sg3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgna3 dg3 d3 dgm3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgnb3 dgm3 sg3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xinvn2 db2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xinvp2 db2 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpa2 sg2 db2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpb2 sg2 dg2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgna2 sg2 db2 sgm2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgnb2 sgm2 dg2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpa2 dg2 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpb2 dg2 sg2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgna2 dg2 d2 dgm2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgnb2 dgm2 sg2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xinvn1 db1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xinvp1 db1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpa1 sg1 db1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpb1 sg1 dg1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgna1 sg1 db1 sgm1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgnb1 sgm1 dg1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpa1 dg1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpb1 dg1 sg1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgna1 dg1 d1 dgm1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgnb1 dgm1 sg1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xinvn0 db0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xinvp0 db0 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpa0 sg0 db0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgpb0 sg0 dg0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgna0 sg0 db0 sgm0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsgnb0 sgm0 dg0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpa0 dg0 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgpb0 dg0 sg0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgna0 dg0 d0 dgm0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdgnb0 dgm0 sg0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* drive the port switches, make before break
* The same gate pair as a bit: pn (port to outn) is high for side = 1, pp for side = 0.
Xsinvn sideb side vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsinvp sideb side vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xpnpa pn sideb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpnpb pn pp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpnna pn sideb pnm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpnnb pnm pp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpppa pp side vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpppb pp pn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xppna pp side ppm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xppnb ppm pn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* select the output port
* 4u: the port's channel sits on the summing node, which slows the first step more than the drop
* (60 mV at full scale, slow_cold) costs. Both identical, so either output sees the same.
Xportp srcp pp sum vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xportn srcn pn sum vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* bleed every cascode
* Eight units, held like the bits, at each output cascode's source keep the unselected cascode
* conducting and the selected one near its working current at code 0, which shrinks the summing
* node's swing on the first step. Both outputs get the same bleed, which cancels in their difference.
* The dump's own unit holds dump up at full code, where no bit is dumped.
Xbleedp bleedp vbn vss vss sg13_lv_nmos w=2.4u l=1u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
Xbleedn bleedn vbn vss vss sg13_lv_nmos w=2.4u l=1u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
Xcbleedp srcp vcb bleedp vss sg13_lv_nmos w=1.28u l=0.3u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
Xcbleedn srcn vcb bleedn vss sg13_lv_nmos w=1.28u l=0.3u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
Xbleedd dump vbn vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascode the outputs and the dump
* Three identical 8u/0.3u devices: the output cascode's drain and gate charge set the DAC's share of
* the preamplifier's output pole and of the summing node; at full scale and slow_cold bit 7's tail
* sags about 20 mV for it. A larger dump cascode kicks vcn harder through its gate-source capacitance.
Xcascp outp vcn srcp vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xcascn outn vcn srcn vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xcascd vdd vcn dump vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* bias the cascode gates
* 2 units from vbf, mirrored by long pMOS (2 um for matching), feed two stacks of seven short nMOS,
* each with one gate, whose halo-raised threshold sets the level above a cascode's gate-source voltage.
* vcb takes 2 units into 0.3u devices, which puts the tails near 0.21 V. vcn takes 12 units into 0.35u
* devices, 0.19 to 0.23 V higher, so that the steer nodes sit well above the bit cascodes' knee up to
* half scale: with 8 units the tails followed the dump node and kicked vbn, which left 0.4 LSB
* 4 ns after the first step at fast_hot. The bias takes 16 fast units (6.5 uA at typical).
* vbf is the fast range's unit gate, which the bias block holds in both ranges, so vcb and vcn stay
* put at a range change; fed from vbn, they would move 0.1 V through their decaps on sub-uA
* currents, for tens of cycles after a change into the fast range.
* The slow range's tails and summing node sit 70 to 110 mV higher for it.
Xbref pgate vbf vss vss sg13_lv_nmos w=0.6u l=1u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
Xbdiode pgate pgate vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xbhold vcb pgate vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xbmirror vcn pgate vdd vdd sg13_lv_pmos w=6u l=2u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u
Xhstack1 vcb vcb vhs1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhstack2 vhs1 vcb vhs2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhstack3 vhs2 vcb vhs3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhstack4 vhs3 vcb vhs4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhstack5 vhs4 vcb vhs5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhstack6 vhs5 vcb vhs6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xhstack7 vhs6 vcb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xstack1 vcn vcn vcs1 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack2 vcs1 vcn vcs2 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack3 vcs2 vcn vcs3 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack4 vcs3 vcn vcs4 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack5 vcs4 vcn vcs5 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack6 vcs5 vcn vcs6 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack7 vcs6 vcn vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
* hold both cascode biases against the kicks of their gates' channel and overlap charge
* About 0.45 pF each: vcb moves the tails one for one, and vcn moves every steer node.
Xdecapb vss vcb vss vss sg13_lv_nmos w=10u l=5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xdecap vss vcn vss vss sg13_lv_nmos w=10u l=5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.ends suklat_dac
