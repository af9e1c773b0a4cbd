* Suklat input noise estimate, fast range

.include ../cells/suklat_core.spice
.param tclk=2n slowbit=0 sidebit=0 dall=0
.include suklat_fixture.inc
.include suklat_controls.inc

* drive inp alone; inn holds the common mode
VINP srcp 0 dc {vcm+0.5m} ac 1
VINN srcn 0 {vcm-0.5m}

* hold a second latch as in mid-integration
* The latch cell itself, so the estimate follows its sizes. The tail is on and lp and ln are held
* at 95% of vdd, where integration starts, through noiseless 100 ohm: the cross-coupled pMOS are
* then off and the loads are too low for the cross-coupled pairs to regenerate. The inputs sit at
* the preamp's output common mode.
.param vocm=0.85
VRCLK rclk 0 {vdd}
VRIN rin 0 dc {vocm} ac 1
VRREF rref 0 {vocm}
VRMID rmid 0 {0.95*vdd}
XRLATCH vdd 0 rclk rin rref rlp rln suklat_latch
RRP rlp rmid 100 noisy=0
RRN rln rmid 100 noisy=0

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

* take the preamp and the latch spectra
noise v(xdut.outp, xdut.outn) VINP dec 20 1meg 20g
setplot noise1
wrdata noise_preamp.data inoise_spectrum onoise_spectrum
setplot const
noise v(rlp, rln) VRIN dec 20 1meg 20g
setplot noise3
wrdata noise_latch.data inoise_spectrum onoise_spectrum
.endc
.end
