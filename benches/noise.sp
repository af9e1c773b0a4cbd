* Suklat input noise estimate, fast range

.include ../cells/suklat_core.spice
.param tclk=2n slowbit=0 sidebit=0 dall=0
.include suklat_fixture.inc
.include suklat_controls.inc

* drive inp alone; inn holds the common mode
VINP srcp 0 dc {vcm+0.5m} ac 1
VINN srcn 0 {vcm-0.5m}

* replica of the latch input pair and tail, as in mid-integration
* sizes follow suklat_latch; the drains are held at vdd/2 through noiseless loads
.param vocm=0.85
VRIN rin 0 dc {vocm} ac 1
VRREF rref 0 {vocm}
VRMID rmid 0 {vdd/2}
XRTAIL rtail vdd 0 0 sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XRINP rdp rin rtail 0 sg13_lv_nmos w=3u l=0.35u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XRINN rdn rref rtail 0 sg13_lv_nmos w=3u l=0.35u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
RRP rdp rmid 1k noisy=0
RRN rdn rmid 1k noisy=0

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.tran 2p 10n 0 4p
.control
set wr_singlescale
set wr_vecnames

* find the integration window and the preamp common mode
run
let lcm = (v(xdut.lp) + v(xdut.ln))/2
let lsplit = abs(v(xdut.lp) - v(xdut.ln))
let cmlevel = 0.95*vddc
let splitlevel = 0.1*vddc
meas tran tstart when lcm=$&cmlevel fall=4
meas tran tend when lsplit=$&splitlevel rise=4
meas tran vocm_meas avg v(xdut.outp) from=6n to=7n
let integration_ps = (tend - tstart)*1e12
print integration_ps
alterparam vocm = $&vocm_meas
reset

* take the preamp and the replica spectra
noise v(xdut.outp, xdut.outn) VINP dec 20 1meg 20g
setplot noise1
wrdata noise_preamp.data inoise_spectrum onoise_spectrum
setplot const
noise v(rdp, rdn) VRIN dec 20 1meg 20g
setplot noise3
wrdata noise_latch.data inoise_spectrum onoise_spectrum
.endc
.end
