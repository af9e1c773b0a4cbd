* Suklat trim DAC
.subckt suklat_dac vdd vss vdac side d7 d6 d5 d4 d3 d2 d1 d0 outp outn

* weighted unit sources
* Every finger is the 0.3u/0.6u unit of the bias diode, so bit k mirrors 2^k units.
Xunit7 tail7 vdac vdd vdd sg13_lv_pmos w=38.4u l=0.6u ng=128 as=7.386p ad=7.296p ps=88.24u pd=87.04u
Xunit6 tail6 vdac vdd vdd sg13_lv_pmos w=19.2u l=0.6u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u
Xunit5 tail5 vdac vdd vdd sg13_lv_pmos w=9.6u l=0.6u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u
Xunit4 tail4 vdac vdd vdd sg13_lv_pmos w=4.8u l=0.6u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
Xunit3 tail3 vdac vdd vdd sg13_lv_pmos w=2.4u l=0.6u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
Xunit2 tail2 vdac vdd vdd sg13_lv_pmos w=1.2u l=0.6u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
Xunit1 tail1 vdac vdd vdd sg13_lv_pmos w=0.6u l=0.6u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
Xunit0 tail0 vdac vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* steer bits to sum or dump
* Widths scale with the bit current (80 nm per unit, 0.3u floor) so the drop stays under 40 mV at full code.
Xsum7 sum sumgate7 tail7 vdd sg13_lv_pmos w=10.24u l=0.13u ng=8 as=2.3296p ad=1.9456p ps=16.44u pd=13.28u
Xdump7 dump dumpgate7 tail7 vdd sg13_lv_pmos w=10.24u l=0.13u ng=8 as=2.3296p ad=1.9456p ps=16.44u pd=13.28u
Xsum6 sum sumgate6 tail6 vdd sg13_lv_pmos w=5.12u l=0.13u ng=4 as=1.3568p ad=0.9728p ps=9.8u pd=6.64u
Xdump6 dump dumpgate6 tail6 vdd sg13_lv_pmos w=5.12u l=0.13u ng=4 as=1.3568p ad=0.9728p ps=9.8u pd=6.64u
Xsum5 sum sumgate5 tail5 vdd sg13_lv_pmos w=2.56u l=0.13u ng=2 as=0.8704p ad=0.4864p ps=6.48u pd=3.32u
Xdump5 dump dumpgate5 tail5 vdd sg13_lv_pmos w=2.56u l=0.13u ng=2 as=0.8704p ad=0.4864p ps=6.48u pd=3.32u
Xsum4 sum sumgate4 tail4 vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
Xdump4 dump dumpgate4 tail4 vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
Xsum3 sum sumgate3 tail3 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
Xdump3 dump dumpgate3 tail3 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
Xsum2 sum sumgate2 tail2 vdd sg13_lv_pmos w=0.32u l=0.13u ng=1 as=0.1088p ad=0.1088p ps=1.32u pd=1.32u
Xdump2 dump dumpgate2 tail2 vdd sg13_lv_pmos w=0.32u l=0.13u ng=1 as=0.1088p ad=0.1088p ps=1.32u pd=1.32u
Xsum1 sum sumgate1 tail1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdump1 dump dumpgate1 tail1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsum0 sum sumgate0 tail0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdump0 dump dumpgate0 tail0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* buffer bit controls
* The sum side turns on one gate delay before the dump side turns off on a rising bit.
Xsumn7 sumgate7 d7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsump7 sumgate7 d7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xdumpn7 dumpgate7 sumgate7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdumpp7 dumpgate7 sumgate7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xsumn6 sumgate6 d6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsump6 sumgate6 d6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xdumpn6 dumpgate6 sumgate6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdumpp6 dumpgate6 sumgate6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xsumn5 sumgate5 d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsump5 sumgate5 d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdumpn5 dumpgate5 sumgate5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdumpp5 dumpgate5 sumgate5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsumn4 sumgate4 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsump4 sumgate4 d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdumpn4 dumpgate4 sumgate4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdumpp4 dumpgate4 sumgate4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsumn3 sumgate3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsump3 sumgate3 d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdumpn3 dumpgate3 sumgate3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdumpp3 dumpgate3 sumgate3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsumn2 sumgate2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsump2 sumgate2 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdumpn2 dumpgate2 sumgate2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdumpp2 dumpgate2 sumgate2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsumn1 sumgate1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsump1 sumgate1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdumpn1 dumpgate1 sumgate1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdumpp1 dumpgate1 sumgate1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsumn0 sumgate0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsump0 sumgate0 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdumpn0 dumpgate0 sumgate0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdumpp0 dumpgate0 sumgate0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* hold dummy steering off
* These drains give the shadow node the junctions of the sum node, so either output sees the same load whatever the side.
Xdummy7 shadow vdd vdd vdd sg13_lv_pmos w=10.24u l=0.13u ng=8 as=2.3296p ad=1.9456p ps=16.44u pd=13.28u
Xdummy6 shadow vdd vdd vdd sg13_lv_pmos w=5.12u l=0.13u ng=4 as=1.3568p ad=0.9728p ps=9.8u pd=6.64u
Xdummy5 shadow vdd vdd vdd sg13_lv_pmos w=2.56u l=0.13u ng=2 as=0.8704p ad=0.4864p ps=6.48u pd=3.32u
Xdummy4 shadow vdd vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
Xdummy3 shadow vdd vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
Xdummy2 shadow vdd vdd vdd sg13_lv_pmos w=0.32u l=0.13u ng=1 as=0.1088p ad=0.1088p ps=1.32u pd=1.32u
Xdummy1 shadow vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdummy0 shadow vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* buffer side
Xsidenn side_n side vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsidenp side_n side vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xsidepn side_buf side_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsidepp side_buf side_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* select output port
* Ports of 12u drop under 20 mV at full scale, small against the 2.3 kohm loads.
Xportp outp side_n sum vdd sg13_lv_pmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
Xportn outn side_buf sum vdd sg13_lv_pmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
Xshadown outn side_n shadow vdd sg13_lv_pmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
Xshadowp outp side_buf shadow vdd sg13_lv_pmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u

* bias the dump follower
* Four units feed the reference and four the load, so the loop scales with the range.
Xrefsrc ref vdac vdd vdd sg13_lv_pmos w=1.2u l=0.6u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
Xrefdio ref ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtail common ref vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xload drive vdac vdd vdd sg13_lv_pmos w=1.2u l=0.6u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u

* compare dump with sum
* Long narrow pair with a Vgs above the follower's Vsg, so the drive node keeps its headroom.
Xsense vdd sum common vss sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xtrack drive dump common vss sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* load shadow like sum
Xmimic vdd shadow copy vss sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmimictail copy ref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink dumped current
* Wide short follower in its own well keeps Vsg near 0.45 V at 100 uA. Two units keep it conducting at full code.
Xsink vss drive dump dump sg13_lv_pmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
Xbleed dump vdac vdd vdd sg13_lv_pmos w=0.6u l=0.6u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u

* wire load estimates
Cw_tail0 tail0 vss 2f
Cw_tail1 tail1 vss 2f
Cw_tail2 tail2 vss 2f
Cw_tail3 tail3 vss 2f
Cw_tail4 tail4 vss 2f
Cw_tail5 tail5 vss 2f
Cw_tail6 tail6 vss 2f
Cw_tail7 tail7 vss 2f
Cw_sum sum vss 3f
Cw_shadow shadow vss 3f
Cw_dump dump vss 3f
Cw_sidea side_buf vss 2f
Cw_sideb side_n vss 2f
Cw_ref ref vss 2f
Cw_common common vss 2f
Cw_drive drive vss 2f
Cw_copy copy vss 2f
Cw_on0 sumgate0 vss 2f
Cw_on1 sumgate1 vss 2f
Cw_on2 sumgate2 vss 2f
Cw_on3 sumgate3 vss 2f
Cw_on4 sumgate4 vss 2f
Cw_on5 sumgate5 vss 2f
Cw_on6 sumgate6 vss 2f
Cw_on7 sumgate7 vss 2f
Cw_off0 dumpgate0 vss 2f
Cw_off1 dumpgate1 vss 2f
Cw_off2 dumpgate2 vss 2f
Cw_off3 dumpgate3 vss 2f
Cw_off4 dumpgate4 vss 2f
Cw_off5 dumpgate5 vss 2f
Cw_off6 dumpgate6 vss 2f
Cw_off7 dumpgate7 vss 2f
.ends suklat_dac
