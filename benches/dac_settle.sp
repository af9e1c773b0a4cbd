* Suklat DAC settling after the search's code steps

.include ../cells/suklat_bias.spice
.include ../cells/suklat_preamp.spice
.include ../cells/suklat_latch.spice
.param slowbit=0 sidebit=1 hold=80n edge=50p

* supply and reference
VDD vdd 0 {vdd}
IREF 0 iref 10u
RIREF iref 0 10meg

* bias the DAC and load its ports with the preamplifier and the latch
* The preamplifier's inputs sit at the common mode with the short and the equaliser open,
* and the latch waits in its reset phase, so the ports see their loads and nothing else.
VINP inp 0 {vcm}
VINN inn 0 {vcm}
VSHORT short 0 0
VEQ eq 0 0
VCLK clk 0 0
VSLOW slow 0 {slowbit*vdd}
VSIDE side 0 {sidebit*vdd}
Xbias vdd 0 iref slow vtail vbn suklat_bias
Xpre vdd 0 inp inn short eq outp outn vtail slow suklat_preamp
Xlatch vdd 0 clk outp outn lp ln suklat_latch

* step the code 0, 128, 64, 96, 127, 128, one hold apart
VD7 d7 0 pwl(0 0 {1*hold} 0 {1*hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0 {5*hold} 0 {5*hold+edge} {vdd})
VD6 d6 0 pwl(0 0 {2*hold} 0 {2*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD5 d5 0 pwl(0 0 {3*hold} 0 {3*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD4 d4 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD3 d3 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD2 d2 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD1 d1 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)
VD0 d0 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0)

Xdac vdd 0 vbn side d7 d6 d5 d4 d3 d2 d1 d0 outp outn suklat_dac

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
    tran 10p $&tstop 0 20p
    wrdata dac_settle_$&r$&s v(outp) v(outn)
    destroy all
    let s = s + 1
  end
  let r = r + 1
end
.endc
.end
