* Suklat power at full code, both ranges

.include ../cells/suklat_core.spice
.param tclk=2n slowbit=0 sidebit=1 dall=1
.include suklat_fixture.inc
.include suklat_controls.inc

* alternate the decisions: 100 mV either way, past the full-code threshold
VINP srcp 0 pulse({vcm-0.05} {vcm+0.05} 50p 50p 50p {tclk-50p} {2*tclk})
VINN srcn 0 pulse({vcm+0.05} {vcm-0.05} 50p 50p 50p {tclk-50p} {2*tclk})

* bias alone, for its own current
VDDB vddb 0 {vdd}
IREFB 0 irefb 10u
RIREFB irefb 0 10meg
VSLOWB slowb 0 {slowbit*vdd}
XBIASB vddb 0 irefb slowb vtailb vbnb vbfb suklat_bias

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.save v(q) v(iref) i(VDD) i(VDDB)
.tran 2p {30*tclk} 0 5p
.control
let r = 0
while r < 2
  if r = 0
    alterparam tclk = 2n
    alterparam slowbit = 0
  else
    alterparam tclk = 8n
    alterparam slowbit = 1
  end
  reset
  if r = 0
    tran 2p 60n 0 10p
    meas tran supply avg i(VDD) from=20n to=60n
    meas tran reference avg v(iref) from=20n to=60n
    meas tran bias avg i(VDDB) from=20n to=60n
    let fast_mw = -supply*vddc*1e3 + reference*10u*1e3
    let bias_fast_ua = -bias*1e6
    print fast_mw bias_fast_ua
  else
    tran 2p 240n 0 20p
    meas tran supply avg i(VDD) from=80n to=240n
    meas tran reference avg v(iref) from=80n to=240n
    meas tran bias avg i(VDDB) from=80n to=240n
    let slow_mw = -supply*vddc*1e3 + reference*10u*1e3
    let bias_slow_ua = -bias*1e6
    print slow_mw bias_slow_ua
  end
  destroy all
  let r = r + 1
end
.endc
.end
