* Suklat trim DAC
.subckt suklat_dac vdd vss vbn side d7 d6 d5 d4 d3 d2 d1 d0 outp outn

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

* steer each bit to sum or dump
* Widths scale with the bit current (80 nm a unit, 0.3u floor), so bits 3 to 7 drop the same 4 to 11 mV
* at full unit current (16 mV at 0.4 uA and ss) and the units' drains stay level between bits; lower bits drop less.
* Sum and dump switches are identical. Minimum length: the drop, not the leakage, matters here.
Xsum7 sum sg7 tail7 vss sg13_lv_nmos w=10.24u l=0.13u ng=8 as=2.3296p ad=1.9456p ps=16.44u pd=13.28u
Xdump7 dump dg7 tail7 vss sg13_lv_nmos w=10.24u l=0.13u ng=8 as=2.3296p ad=1.9456p ps=16.44u pd=13.28u
Xsum6 sum sg6 tail6 vss sg13_lv_nmos w=5.12u l=0.13u ng=4 as=1.3568p ad=0.9728p ps=9.8u pd=6.64u
Xdump6 dump dg6 tail6 vss sg13_lv_nmos w=5.12u l=0.13u ng=4 as=1.3568p ad=0.9728p ps=9.8u pd=6.64u
Xsum5 sum sg5 tail5 vss sg13_lv_nmos w=2.56u l=0.13u ng=2 as=0.8704p ad=0.4864p ps=6.48u pd=3.32u
Xdump5 dump dg5 tail5 vss sg13_lv_nmos w=2.56u l=0.13u ng=2 as=0.8704p ad=0.4864p ps=6.48u pd=3.32u
Xsum4 sum sg4 tail4 vss sg13_lv_nmos w=1.28u l=0.13u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
Xdump4 dump dg4 tail4 vss sg13_lv_nmos w=1.28u l=0.13u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
Xsum3 sum sg3 tail3 vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
Xdump3 dump dg3 tail3 vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
Xsum2 sum sg2 tail2 vss sg13_lv_nmos w=0.32u l=0.13u ng=1 as=0.1088p ad=0.1088p ps=1.32u pd=1.32u
Xdump2 dump dg2 tail2 vss sg13_lv_nmos w=0.32u l=0.13u ng=1 as=0.1088p ad=0.1088p ps=1.32u pd=1.32u
Xsum1 sum sg1 tail1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdump1 dump dg1 tail1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsum0 sum sg0 tail0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdump0 dump dg0 tail0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
* 16u ports drop under 10 mV at full scale (7 mV at ss, 0.3 uA units); both identical, so either output
* sees the same.
Xportp srcp pp sum vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
Xportn srcn pn sum vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* bleed every cascode
* One unit from vbn at each cascode source keeps the unselected cascode conducting and gives both outputs
* the same load whatever the side; the two output bleeds cancel in the output difference. The dump's
* own unit holds dump near sum at full code, where no bit is dumped, so a bit that leaves the sum
* for the dump does not step its drain by half a volt.
Xbleedp srcp vbn vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbleedn srcn vbn vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xbleedd dump vbn vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascode the outputs and the dump
* Three identical 20u/0.3u devices: about 0.12 V saturation voltage at 100 uA and ss, so an output above
* 0.35 V keeps its cascode saturated; 0.3 um rather than 0.13 um for output resistance. Drains on the inner strips.
* The dump cascode's drain sits at vdd, so dump rides 10 to 17 mV above sum at mid code (its lower threshold
* from the higher drain voltage, plus the port drop); at the major transitions that costs under 0.03 LSB.
Xcascp outp vcn srcp vss sg13_lv_nmos w=20u l=0.3u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
Xcascn outn vcn srcn vss sg13_lv_nmos w=20u l=0.3u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
Xcascd vdd vcn dump vss sg13_lv_nmos w=20u l=0.3u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u

* bias the cascode gates
* 2 units from vbn, mirrored 2:2 by long pMOS (2 um for matching), feed a stack of 7 short nMOS
* (0.35u/0.13u) with one gate. Their halo-raised threshold puts vcn about 0.2 V above a cascode's
* gate-source voltage at full scale, so sum and dump sit at 0.19 to 0.24 V in both ranges and at
* every corner. The bias takes 4 units, 1.6% of full scale (more where the reference
* units' drains sit high).
Xbref pgate vbn vss vss sg13_lv_nmos w=0.6u l=1u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
Xbdiode pgate pgate vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xbmirror vcn pgate vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xstack1 vcn vcn vcs1 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack2 vcs1 vcn vcs2 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack3 vcs2 vcn vcs3 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack4 vcs3 vcn vcs4 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack5 vcs4 vcn vcs5 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack6 vcs5 vcn vcs6 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
Xstack7 vcs6 vcn vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
* hold vcn against the outputs' common kicks through the cascodes' gate-drain capacitance
* About 0.45 pF: cuts the differential response to a 20 mV common step at full code from 4 to 1.4 mV.
Xdecap vss vcn vss vss sg13_lv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends suklat_dac
