* Suklat output latch block bench

VDD vdd 0 {vdd}

* drive lp and ln as the latch does: a common dip to {0.6*vdd} V, then one falls
VLN ln 0 pwl(0 {vdd} 1n {vdd} 1.1n {0.6*vdd} 1.2n {0.6*vdd} 1.25n 0 2n 0 2.05n {vdd} 5n {vdd} 5.1n {0.6*vdd} 5.2n {0.6*vdd} 5.25n {vdd} 9n {vdd} 9.1n {0.6*vdd} 9.2n {0.6*vdd} 9.25n 0 10n 0 10.05n {vdd})
VLP lp 0 pwl(0 {vdd} 1n {vdd} 1.1n {0.6*vdd} 1.2n {0.6*vdd} 1.25n {vdd} 5n {vdd} 5.1n {0.6*vdd} 5.2n {0.6*vdd} 5.25n 0 6n 0 6.05n {vdd} 9n {vdd} 9.1n {0.6*vdd} 9.2n {0.6*vdd} 9.25n {vdd})

XSR vdd 0 lp ln q qb eq suklat_srlatch

* load like the bench: four inv_1 and 10 fF each
XLQ1 lq1 q vdd 0 sg13g2_inv_1
XLQ2 lq2 q vdd 0 sg13g2_inv_1
XLQ3 lq3 q vdd 0 sg13g2_inv_1
XLQ4 lq4 q vdd 0 sg13g2_inv_1
XLB1 lb1 qb vdd 0 sg13g2_inv_1
XLB2 lb2 qb vdd 0 sg13g2_inv_1
XLB3 lb3 qb vdd 0 sg13g2_inv_1
XLB4 lb4 qb vdd 0 sg13g2_inv_1
CQ q 0 10f
CQB qb 0 10f

.csparam vddc={vdd}
.tran 1p 12n 0 2p
.control
run
let half = vddc/2
* time the second and third decisions, so that the state left by the operating point does not count
meas tran tset trig v(lp) val=$&half td=4n fall=1 targ v(q) val=$&half td=4n rise=1
meas tran treset trig v(ln) val=$&half td=8n fall=1 targ v(qb) val=$&half td=8n rise=1
meas tran teq trig v(lp) val=$&half fall=1 targ v(eq) val=$&half td=4n rise=1
meas tran eq_dip max v(eq) from=5.1n to=5.2n

* hold the stored decision through the common dip: q low before 5.2 ns, q high before 9.2 ns
meas tran q_rise max v(q) from=5.05n to=5.22n
meas tran q_fall min v(q) from=9.05n to=9.22n
let hold_dip_mv = max(q_rise, vddc - q_fall)*1e3
let set_ps = tset*1e12
let reset_ps = treset*1e12
let eq_ps = teq*1e12
let eq_dip_mv = eq_dip*1e3
print set_ps reset_ps eq_ps eq_dip_mv hold_dip_mv
.endc
.end
