* Suklat threshold search

.include suklat_fixture.inc
.include suklat_controls.inc

* input about the threshold
* bisection holds vtest; the pattern steps -0.5 V, +1 mV, +0.5 V, -1 mV about vth, each just after a falling clock edge
.param vtest=0 vth=0 sel=0 sidebit=0 dall=0
.param big=0.5 od=1m
VINP srcp 0 pwl(0 {vcm+(sel ? vth+big : vtest)/2}
+ {1*tclk+50p} {vcm+(sel ? vth+big : vtest)/2} {1*tclk+100p} {vcm+(sel ? vth-big : vtest)/2}
+ {2*tclk+50p} {vcm+(sel ? vth-big : vtest)/2} {2*tclk+100p} {vcm+(sel ? vth+big : vtest)/2}
+ {3*tclk+50p} {vcm+(sel ? vth+big : vtest)/2} {3*tclk+100p} {vcm+(sel ? vth-big : vtest)/2}
+ {4*tclk+50p} {vcm+(sel ? vth-big : vtest)/2} {4*tclk+100p} {vcm+(sel ? vth+od : vtest)/2}
+ {5*tclk+50p} {vcm+(sel ? vth+od : vtest)/2} {5*tclk+100p} {vcm+(sel ? vth+big : vtest)/2}
+ {6*tclk+50p} {vcm+(sel ? vth+big : vtest)/2} {6*tclk+100p} {vcm+(sel ? vth-od : vtest)/2}
+ {7*tclk+50p} {vcm+(sel ? vth-od : vtest)/2} {7*tclk+100p} {vcm+(sel ? vth-big : vtest)/2}
+ {8*tclk+50p} {vcm+(sel ? vth-big : vtest)/2} {8*tclk+100p} {vcm+(sel ? vth+od : vtest)/2}
+ {9*tclk+50p} {vcm+(sel ? vth+od : vtest)/2} {9*tclk+100p} {vcm+(sel ? vth+big : vtest)/2}
+ {10*tclk+50p} {vcm+(sel ? vth+big : vtest)/2} {10*tclk+100p} {vcm+(sel ? vth-od : vtest)/2})
VINN srcn 0 pwl(0 {vcm-(sel ? vth+big : vtest)/2}
+ {1*tclk+50p} {vcm-(sel ? vth+big : vtest)/2} {1*tclk+100p} {vcm-(sel ? vth-big : vtest)/2}
+ {2*tclk+50p} {vcm-(sel ? vth-big : vtest)/2} {2*tclk+100p} {vcm-(sel ? vth+big : vtest)/2}
+ {3*tclk+50p} {vcm-(sel ? vth+big : vtest)/2} {3*tclk+100p} {vcm-(sel ? vth-big : vtest)/2}
+ {4*tclk+50p} {vcm-(sel ? vth-big : vtest)/2} {4*tclk+100p} {vcm-(sel ? vth+od : vtest)/2}
+ {5*tclk+50p} {vcm-(sel ? vth+od : vtest)/2} {5*tclk+100p} {vcm-(sel ? vth+big : vtest)/2}
+ {6*tclk+50p} {vcm-(sel ? vth+big : vtest)/2} {6*tclk+100p} {vcm-(sel ? vth-od : vtest)/2}
+ {7*tclk+50p} {vcm-(sel ? vth-od : vtest)/2} {7*tclk+100p} {vcm-(sel ? vth-big : vtest)/2}
+ {8*tclk+50p} {vcm-(sel ? vth-big : vtest)/2} {8*tclk+100p} {vcm-(sel ? vth+od : vtest)/2}
+ {9*tclk+50p} {vcm-(sel ? vth+od : vtest)/2} {9*tclk+100p} {vcm-(sel ? vth+big : vtest)/2}
+ {10*tclk+50p} {vcm-(sel ? vth+big : vtest)/2} {10*tclk+100p} {vcm-(sel ? vth-od : vtest)/2})

.option method=gear reltol=1e-4
.csparam tclkc={tclk}
.csparam vddc={vdd}
.tran 2p {3.5*tclk} 0 {tstep}

.control
set wr_singlescale
set wr_vecnames
let half = vddc/2

* search windows: code zero, full code of side 1 (threshold falls), of side 0 (threshold rises)
let lows = vector(3)
let highs = vector(3)
* Full code moves the threshold by 34 to 50 mV over the corners; a threshold outside its window
* ends on the window's edge, where the pattern's decisions then fail.
let lows[0] = -0.01
let highs[0] = 0.01
let lows[1] = -0.08
let highs[1] = -0.02
let lows[2] = 0.02
let highs[2] = 0.08

* find the threshold of each range and code by bisection, then run the pattern
* Each trial holds the input for nevals evaluations and reads the last, so the threshold is
* that of a running comparator, as the calibration sees it. The first evaluation after the
* operating point differs by up to 1 mV at full code, because the latch's kicks and the
* equaliser have not acted yet, and the second still by up to 0.25 mV at slow_cold. The
* trials run at reltol 1e-3 and twice the pattern's step, which left every threshold unchanged
* at typical and slow_cold; the pattern that the delay is read from keeps reltol 1e-4. Ten times
* the pattern's step moved the full-code threshold of the slow range at fast_hot, 85 C, by 0.41 mV.
let r = range_first
while r <= range_last
  alterparam slowbit = $&r
  if r = 0
    let tclkc = tclk_fast
    let tstepc = tstep_fast
  else
    let tclkc = tclk_slow
    let tstepc = tstep_slow
  end
  alterparam tclk = $&tclkc
  let tsample = (nevals + 0.5)*tclkc - 0.1n
  let tstop = (nevals + 0.5)*tclkc
  let tpattern = 11*tclkc
  let k = 0
  while k < 3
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
    alterparam sel = 0
    let lo = lows[k]
    let hi = highs[k]
    let n = 0
    option reltol=1e-3
    let tsearch = 2*tstepc
    while n < nbisect
      let mid = (lo + hi)/2
      alterparam vtest = $&mid
      reset
      tran 2p $&tstop 0 $&tsearch
      meas tran qend find v(q) at=$&tsample
      if qend > half
        let hi = mid
      else
        let lo = mid
      end
      destroy all
      let n = n + 1
    end
    let vth = (lo + hi)/2
    echo "threshold_$&r$&k = $&vth"
    option reltol=1e-4
    if do_pattern = 1
      alterparam sel = 1
      alterparam vth = $&vth
      reset
      tran 2p $&tpattern 0 $&tstepc
      wrdata delay_code$&k v(clk) v(q) v(qb)
      destroy all
    end
    let k = k + 1
  end
  let r = r + 1
end
.endc
