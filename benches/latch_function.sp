* Suklat latch function, alone at 500 MS/s

.param period=2n vocm={vdd-0.3}
.csparam vddc={vdd}
.csparam periodc={period}

* supply and clock from the pin
Vdd vdd 0 {vdd}
Vclk clock 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Rclk clock clk 50

* drive the inputs
* +0.3 V, -1 mV, -0.3 V, +1 mV, repeated; each value holds for one cycle and moves just after
* a falling clock edge. 200 ohm and 20 fF settle a 0.3 V step to well under 1 uV in the reset phase.
Vdiff diff 0 pwl(0 0.3
+ {1*period+50p} 0.3 {1*period+100p} -1m {2*period+50p} -1m {2*period+100p} -0.3
+ {3*period+50p} -0.3 {3*period+100p} 1m {4*period+50p} 1m {4*period+100p} 0.3
+ {5*period+50p} 0.3 {5*period+100p} -1m {6*period+50p} -1m {6*period+100p} -0.3
+ {7*period+50p} -0.3 {7*period+100p} 1m {8*period+50p} 1m {8*period+100p} 0.3
+ {9*period+50p} 0.3 {9*period+100p} -1m {10*period+50p} -1m {10*period+100p} -0.3
+ {11*period+50p} -0.3 {11*period+100p} 1m)
Ep source_p 0 vol='vocm + v(diff)/2'
En source_n 0 vol='vocm - v(diff)/2'
Rp source_p outp 200
Rn source_n outn 200
Cp outp 0 20f
Cn outn 0 20f

Xlatch vdd 0 clk outp outn lp ln suklat_latch

* load lp and ln as the output latch does
Clp lp 0 15f
Cln ln 0 15f

.option method=gear reltol=1e-4
.tran 2p 24n 0 5p
.control
run

* read each evaluation just before the falling edge
* lp low is a 1; an evaluation where neither or both have fallen is missing.
compose expected values 1 0 0 1 1 0 0 1 1 0 0 1
let errors = 0
let k = 0
while k < 12
  let tread = (k + 1)*periodc - 60p
  meas tran vlp find v(lp) at=$&tread
  meas tran vln find v(ln) at=$&tread
  let got = -1
  if vlp < vddc/2
    if vln > vddc/2
      let got = 1
    end
  end
  if vln < vddc/2
    if vlp > vddc/2
      let got = 0
    end
  end
  if got <> expected[k]
    let errors = errors + 1
    echo "wrong or missing decision in cycle $&k: lp $&vlp ln $&vln"
  end
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
