* Suklat bench fixture

* supply and reference
* iref from a current source with 10 Mohm across it
VDD vdd 0 {vdd}
IREF 0 iref 10u
RIREF iref 0 10meg

* drive the clock through 50 ohm
* rising edges at tclk/2 + k tclk, so every cycle starts with the reset phase
VCLK clksrc 0 pulse(0 {vdd} {tclk/2} 50p 50p {tclk/2-50p} {tclk})
RCLK clksrc clk 50

* drive the inputs through 200 ohm each
RINP srcp inp 200
RINN srcn inn 200

XDUT vdd 0 inp inn clk iref q qb short slow_a side d7 d6 d5 d4 d3 d2 d1 d0 suklat_core

* load each output with four inv_1 and 10 fF of wire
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
