* Suklat kickback at the input, fast range

.include ../cells/suklat_core.spice
.param tclk=2n slowbit=0 sidebit=0 dall=0
.include suklat_fixture.inc
.include suklat_controls.inc

* hold 1 mV across the inputs
VINP srcp 0 {vcm+0.5m}
VINN srcn 0 {vcm-0.5m}

.option method=gear reltol=1e-4
.save v(inp) v(inn) v(srcp) v(srcn)
.tran 2p {10*tclk} 0 4p
.control
run
let kick_p = abs(v(inp) - v(srcp))
let kick_n = abs(v(inn) - v(srcn))
meas tran peak_p max kick_p from=6n to=20n
meas tran peak_n max kick_n from=6n to=20n
let peak_mv = max(peak_p, peak_n)*1e3
print peak_mv
.endc
.end
