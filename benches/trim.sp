* Suklat trim range at full code, both ranges

.include ../cells/suklat_core.spice
.param tclk=2n slowbit=0 tstep=10p
* nine bisections leave 0.2 mV of a 105 mV window, 0.6% of a 34 mV range
.csparam range_first=0 range_last=1 do_pattern=0 nbisect=9
.csparam tclk_fast=2n tstep_fast=10p tclk_slow=8n tstep_slow=20p
.include threshold_body.inc
.end
