* Suklat latch testbench

.param dv=6m alt=1 period=2n rout=2.3k
.param vout={vdd-0.35}
.csparam vddc={vdd}

* supply and clock
Vdd vdd 0 {vdd}
Vclk clock 0 PULSE(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
Rclk clock clk 50

* model the preamplifier outputs
Vsp source_p 0 PULSE({vout+dv/2-alt*dv} {vout+dv/2} {period-0.1n} 50p 50p {period-50p} {2*period})
Vsn source_n 0 PULSE({vout-dv/2+alt*dv} {vout-dv/2} {period-0.1n} 50p 50p {period-50p} {2*period})
Rp source_p outp {rout}
Rn source_n outn {rout}
Cp outp 0 20f
Cn outn 0 20f

Xlatch vdd 0 clk outp outn lp ln suklat_latch

* load lp and ln with the output latch and its own loads
XSR vdd 0 lp ln q qb eq suklat_srlatch
XLQ1 lq1 q vdd 0 sg13g2_inv_1
XLQ2 lq2 q vdd 0 sg13g2_inv_1
XLQ3 lq3 q vdd 0 sg13g2_inv_1
XLQ4 lq4 q vdd 0 sg13g2_inv_1
XLB1 lb1 qb vdd 0 sg13g2_inv_1
XLB2 lb2 qb vdd 0 sg13g2_inv_1
XLB3 lb3 qb vdd 0 sg13g2_inv_1
XLB4 lb4 qb vdd 0 sg13g2_inv_1
CLQ q 0 10f
CLB qb 0 10f
Cwire_p lp 0 3f
Cwire_n ln 0 3f

.control
let half = $&vddc/2
set delays = ( )
set kicks = ( )
save clk lp ln outp outn source_p source_n vdd#branch

* time the fourth decision against the previous one
* The input changes sign every cycle, so a residue of the last decision
* works against the one that is timed. A losing output that dips under
* vdd/2 counts until it is back above, because the SR latch sees both.
foreach dvnow 0.1m 0.316228m 1m 3.16228m 10m 6m -6m 18m -18m 60m -60m
  alterparam dv = $dvnow
  reset
  tran 1p 7.5n 0 1p
  meas tran tclk when v(clk)=$&half rise=4
  let sign = $dvnow
  if sign > 0
    set win = lp
    set lose = ln
  else
    set win = ln
    set lose = lp
  end
  meas tran tout when v($win)=$&half fall=1 td=6.5n
  let delay = tout-tclk
  meas tran dip min v($lose) from=6.5n to=7.5n
  meas tran settled find v($lose) at=7.45n
  if dip < half
    if settled > half
      meas tran tback when v($lose)=$&half rise=1 td=6.5n
      let delay = max(delay, tback-tclk)
    else
      let delay = 1n
    end
  end
  let dp = abs(v(outp)-v(source_p))
  let dn = abs(v(outn)-v(source_n))
  meas tran kp max dp from=4.4n to=5.85n
  meas tran kn max dn from=4.4n to=5.85n
  let kick = max(kp, kn)
  echo "step dv $dvnow delay $&delay kick $&kick dip $&dip"
  set delays = ( $delays "$&delay" )
  set kicks = ( $kicks "$&kick" )
  destroy $curplot
end

* fit the time constant over 0.1 to 10 mV
compose alldelay values $delays
compose allkick values $kicks
compose taudv values 0.1m 0.316228m 1m 3.16228m 10m
let taudelay = alldelay[0,4]
let x = ln(taudv)
let xm = mean(x)
let ym = mean(taudelay)
let slope = mean((x-xm)*(taudelay-ym))/mean((x-xm)^2)
let tau_ps = -slope*1e12
let delay_6mv_ps = max(alldelay[5], alldelay[6])*1e12
let delay_18mv_ps = max(alldelay[7], alldelay[8])*1e12
let delay_60mv_ps = max(alldelay[9], alldelay[10])*1e12
let kick_mv = vecmax(allkick)*1e3

* average supply current over alternating decisions
alterparam dv = 18m
reset
tran 1p 10.5n 0 2p
meas tran iavg avg i(Vdd) from=2.5n to=10.5n
let idd_ua = -iavg*1e6

* report
echo "delay_6mv_ps = $&delay_6mv_ps"
echo "delay_18mv_ps = $&delay_18mv_ps"
echo "delay_60mv_ps = $&delay_60mv_ps"
echo "tau_ps = $&tau_ps"
echo "kick_mv = $&kick_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
