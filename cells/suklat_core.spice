* Suklat comparator core

.subckt suklat_core vdd vss inp inn clk iref q qb short slow_a side d7 d6 d5 d4 d3 d2 d1 d0

XBIAS vdd vss iref slow_a vtail vbn vbf suklat_bias
XPRE vdd vss inp inn short eq outp outn vtail slow_a suklat_preamp
XDAC vdd vss vbn vbf side d7 d6 d5 d4 d3 d2 d1 d0 outp outn suklat_dac
XLATCH vdd vss clk outp outn lp ln suklat_latch
XSR vdd vss lp ln q qb eq suklat_srlatch

* wire loads between blocks, estimated until drawn
Cw_outp outp vss 4f
Cw_outn outn vss 4f
Cw_lp lp vss 3f
Cw_ln ln vss 3f
Cw_eq eq vss 4f
Cw_vtail vtail vss 5f
Cw_vbn vbn vss 10f
Cw_vbf vbf vss 10f

.ends suklat_core
