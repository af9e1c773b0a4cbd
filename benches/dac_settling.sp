* Suklat DAC settling after code steps, 125 MHz

.include ../cells/suklat_core.spice
.param tclk=8n slowbit=0
.include suklat_fixture.inc

* step the code 0, 128, 64, 96 on side 1, 24 cycles apart, just after falling edges
.param tcode=192n
VSHORT short 0 {vdd}
VSLOWA slow_a 0 {slowbit*vdd}
VSIDE side 0 {vdd}
VD7 d7 0 pwl(0 0 {tcode+0.1n} 0 {tcode+0.2n} {vdd} {2*tcode+0.1n} {vdd} {2*tcode+0.2n} 0)
VD6 d6 0 pwl(0 0 {2*tcode+0.1n} 0 {2*tcode+0.2n} {vdd})
VD5 d5 0 pwl(0 0 {3*tcode+0.1n} 0 {3*tcode+0.2n} {vdd})
VD4 d4 0 0
VD3 d3 0 0
VD2 d2 0 0
VD1 d1 0 0
VD0 d0 0 0

* hold the inputs at the common mode, shorted as in calibration
VINP srcp 0 {vcm}
VINN srcn 0 {vcm}

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.csparam tcodec={tcode}
.save v(xdut.outp) v(xdut.outn) v(clk)
.control
set wr_singlescale
set wr_vecnames
let r = 0
while r < 2
  alterparam slowbit = $&r
  reset
  tran 10p 768n 0 10p
  wrdata dac_settling_range$&r v(xdut.outp) v(xdut.outn) v(clk)
  destroy all
  let r = r + 1
end
.endc
.end
