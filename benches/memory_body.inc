* Suklat threshold after runs of equal decisions

.include suklat_fixture.inc
.include suklat_controls.inc

* decisions at vtest + prior, three unless the deck sets priors, then vtest
* The input moves just after the last prior's falling edge, so the next evaluation sees only vtest.
.param vtest=0 prior=0.01
VINP srcp 0 pwl(0 {vcm+(vtest+prior)/2} {priors*tclk+50p} {vcm+(vtest+prior)/2} {priors*tclk+100p} {vcm+vtest/2})
VINN srcn 0 pwl(0 {vcm-(vtest+prior)/2} {priors*tclk+50p} {vcm-(vtest+prior)/2} {priors*tclk+100p} {vcm-vtest/2})

.option method=gear reltol=1e-4
.csparam vddc={vdd}
.csparam priorsc={priors}
.control
let half = vddc/2
let memory_worst = 0
let rate_worst = 0

* search windows: code zero, full code of side 1, full code of side 0
* The windows are wide enough for a mismatch sample's raw offset on top of the code's shift.
let lows = vector(3)
let highs = vector(3)
let lows[0] = -wide
let highs[0] = wide
let lows[1] = -0.085
let highs[1] = -0.015
let lows[2] = 0.015
let highs[2] = 0.085

* centres of the fast range at 500 and at 125 MHz, by code
let centre_fast = vector(3)
let centre_fast_125 = vector(3)
let have_fast = vector(3)
let have_fast_125 = vector(3)
let have_fast[0] = 0
let have_fast[1] = 0
let have_fast[2] = 0
let have_fast_125[0] = 0
let have_fast_125[1] = 0
let have_fast_125[2] = 0

* label figures NAME_MODE CODE, e.g. memory_mv_02 is the fast range at 500 MHz, full code of side 0
* modes: 0 fast range at 500 MHz, 1 fast range at 125 MHz, 2 slow range at 125 MHz
let m = mode_first
while m <= mode_last
  if m = 0
    alterparam slowbit = 0
    let tclkc = 2n
    let tstepc = 10p
  else
    if m = 1
      alterparam slowbit = 0
    else
      alterparam slowbit = 1
    end
    let tclkc = 8n
    let tstepc = 20p
  end
  alterparam tclk = $&tclkc
  let tstop = (priorsc + 1.5)*tclkc
  let tsample = tstop - 0.1n
  let k = code_first
  while k <= code_last
    if k = 0
      alterparam sidebit = 0
      alterparam dall = 0
    end
    if k = 1
      alterparam sidebit = 1
      alterparam dall = 1
    end
    if k = 2
      alterparam sidebit = 0
      alterparam dall = 1
    end

    * bisect after three ones over the window, then after three zeros about that threshold
    let found = vector(2)
    let p = 0
    while p < 2
      if p = 0
        alterparam prior = 0.01
        let lo = lows[k]
        let hi = highs[k]
        let steps = nwide
      else
        alterparam prior = -0.01
        let lo = found[0] - narrow
        let hi = found[0] + narrow
        let steps = nnarrow
      end
      let n = 0
      while n < steps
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
      let found[p] = (lo + hi)/2
      let p = p + 1
    end

    let after_one_mv = found[0]*1e3
    let after_zero_mv = found[1]*1e3
    let memory_mv = after_zero_mv - after_one_mv
    let centre_mv = (after_zero_mv + after_one_mv)/2
    echo "after_one_mv_$&m$&k = $&after_one_mv"
    echo "after_zero_mv_$&m$&k = $&after_zero_mv"
    echo "memory_mv_$&m$&k = $&memory_mv"
    echo "centre_mv_$&m$&k = $&centre_mv"
    if m <> 1
      if abs(memory_mv) > memory_worst
        let memory_worst = abs(memory_mv)
      end
    end
    if m = 0
      let centre_fast[k] = centre_mv
      let have_fast[k] = 1
    end
    if m = 1
      let centre_fast_125[k] = centre_mv
      let have_fast_125[k] = 1
    end
    let k = k + 1
  end
  let m = m + 1
end

* shift of the centre from 125 to 500 MHz, fast range
let k = code_first
while k <= code_last
  if have_fast[k] * have_fast_125[k] > 0
    let shift_mv = centre_fast[k] - centre_fast_125[k]
    echo "rate_shift_mv_$&k = $&shift_mv"
    if abs(shift_mv) > rate_worst
      let rate_worst = abs(shift_mv)
    end
  end
  let k = k + 1
end
* the worst of what this run covered
let own_clock = 0
if mode_first = 0
  let own_clock = 1
end
if mode_last = 2
  let own_clock = 1
end
if own_clock = 1
  echo "memory_mv = $&memory_worst"
end
if mode_first = 0
  if mode_last > 0
    echo "rate_shift_mv = $&rate_worst"
  end
end
.endc
