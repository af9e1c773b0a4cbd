* Suklat DAC settling after the search's code steps

.include ../cells/suklat_bias.spice
.include ../cells/suklat_latch.spice
.param slowbit=0 sidebit=1 hold=40n edge=50p

* supply and reference
VDD vdd 0 {vdd}
IREF 0 iref 10u
RIREF iref 0 10meg

* bias the DAC
VSLOW slow 0 {slowbit*vdd}
VSLOWB slowb 0 {(1-slowbit)*vdd}
VSIDE side 0 {sidebit*vdd}
Xbias vdd 0 iref slow vtail vbn vbf suklat_bias

* load each port as the preamplifier does
* The preamplifier's rppd load with its series section and the range's bypass, and a sink of the
* pair's share of the tail current: half the tail device with half its degeneration (half the
* width, so twice the resistance) and half its bypass. The preamplifier's own capacitance, its
* pair and its MIM, is left out, so that the ports show the DAC's settling and not the load's.
Xload_p outp mid_p vss rppd w=1u l=6.5u b=0
Xload_n outn mid_n vss rppd w=1u l=6.5u b=0
Xseries_p mid_p vdd vss rppd w=1u l=21.1u b=0
Xseries_n mid_n vdd vss rppd w=1u l=21.1u b=0
Xbypass_p mid_p slow vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
Xbypass_n mid_n slow vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
Xsink_p outp vtail tail_p vss sg13_lv_nmos w=16u l=0.4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
Xsink_n outn vtail tail_n vss sg13_lv_nmos w=16u l=0.4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
Xdegen_p tail_p vss vss rppd w=0.5u l=6.9u b=0
Xdegen_n tail_n vss vss rppd w=0.5u l=6.9u b=0
Xfast_p tail_p slowb vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.4p ad=1.8p ps=15.4u pd=11.8u
Xfast_n tail_n slowb vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.4p ad=1.8p ps=15.4u pd=11.8u
VSS vss 0 0

* load the ports with the latch's inputs, waiting in its reset phase
VCLK clk 0 0
Xlatch vdd 0 clk outp outn lp ln suklat_latch

* step the code 0, 128, 64, 96, 127, 128, one hold apart
VD7 s7 0 pwl(0 0 {1*hold} 0 {1*hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0 {5*hold} 0 {5*hold+edge} {vdd})
VD6 s6 0 pwl(0 0 {2*hold} 0 {2*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD5 s5 0 pwl(0 0 {3*hold} 0 {3*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD4 s4 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD3 s3 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD2 s2 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD1 s1 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD0 s0 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)

* drive each bit through about the output resistance of a small logic gate: with ideal sources,
* ngspice's step collapsed at slow_cold where five or eight bits switch at once
RD7 s7 d7 2k
RD6 s6 d6 2k
RD5 s5 d5 2k
RD4 s4 d4 2k
RD3 s3 d3 2k
RD2 s2 d2 2k
RD1 s1 d1 2k
RD0 s0 d0 2k

Xdac vdd 0 vbn vbf side d7 d6 d5 d4 d3 d2 d1 d0 outp outn suklat_dac

.option method=gear reltol=1e-4
.csparam holdc={hold}
.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames

* run both ranges, each with the current on either side
let r = 0
while r < 2
  alterparam slowbit = $&r
  let s = 0
  while s < 2
    alterparam sidebit = $&s
    reset
    let tstop = 6*holdc
    * a largest step of 50 ps read within 0.003 LSB of 20 ps at slow_cold, in a third of the time;
    * 200 ps read 0.05 LSB high
    tran 10p $&tstop 0 50p
    wrdata dac_settle_$&r$&s v(outp) v(outn)
    destroy all
    let s = s + 1
  end
  let r = r + 1
end
.endc
.end
