* Suklat trim range at full code, both ranges

.include ../cells/suklat_core.spice
.param tclk=2n slowbit=0 tstep=10p
* Nine bisections on the second evaluation leave 0.12 mV of a 60 mV window and read within
* 0.35 mV of the third (slow_cold and fast_hot, -20 C), about 1% of a 34 mV range.
.csparam range_first=0 range_last=1 do_pattern=0 nbisect=9 nevals=2
.csparam tclk_fast=2n tstep_fast=10p tclk_slow=8n tstep_slow=20p
.include threshold_body.inc
.end
