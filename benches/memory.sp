* Suklat decision memory, both ranges

.include ../cells/suklat_core.spice
.param tclk=2n slowbit=0 sidebit=0 dall=0
.include suklat_fixture.inc
.include suklat_controls.inc

* decide 10 mV either way, then the input under test
* The input moves just after the first falling edge, so the second evaluation sees only it.
.param vtest=0 prior=0.01
VINP srcp 0 pwl(0 {vcm+(vtest+prior)/2} {tclk+50p} {vcm+(vtest+prior)/2} {tclk+100p} {vcm+vtest/2})
VINN srcn 0 pwl(0 {vcm-(vtest+prior)/2} {tclk+50p} {vcm-(vtest+prior)/2} {tclk+100p} {vcm-vtest/2})

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.control
let half = vddc/2
let worst = 0

* bisect the threshold of the second evaluation after each first decision, in each range
let r = 0
while r < 2
  alterparam slowbit = $&r
  if r = 0
    let tclkc = 2n
    let tstepc = 10p
  else
    let tclkc = 8n
    let tstepc = 20p
  end
  alterparam tclk = $&tclkc
  let tstop = 2.5*tclkc
  let tsample = 2.5*tclkc - 0.1n
  let thresholds = vector(2)
  let k = 0
  while k < 2
    let priorv = 0.01 - 0.02*k
    alterparam prior = $&priorv
    let lo = -0.003
    let hi = 0.003
    let n = 0
    while n < 10
      let mid = (lo + hi)/2
      alterparam vtest = $&mid
      reset
      save v(q)
      tran 2p $&tstop 0 $&tstepc
      meas tran qend find v(q) at=$&tsample
      if qend > half
        let hi = mid
      else
        let lo = mid
      end
      destroy all
      let n = n + 1
    end
    let thresholds[k] = (lo + hi)/2
    let k = k + 1
  end
  let after_one_mv = thresholds[0]*1e3
  let after_zero_mv = thresholds[1]*1e3
  let shift_mv = abs(after_one_mv - after_zero_mv)
  echo "threshold_after_one_range$&r = $&after_one_mv"
  echo "threshold_after_zero_range$&r = $&after_zero_mv"
  echo "memory_mv_range$&r = $&shift_mv"
  if shift_mv > worst
    let worst = shift_mv
  end
  let r = r + 1
end
echo "memory_mv = $&worst"
.endc
.end
