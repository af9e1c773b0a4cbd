* Suklat delay, fast range at 500 MS/s

.include ../cells/suklat_core.spice
.param tclk=2n slowbit=0 tstep=10p
.csparam range_first=0 range_last=0 do_pattern=1 nbisect=10 nevals=3
.csparam tclk_fast=2n tstep_fast=10p tclk_slow=8n tstep_slow=20p
.include threshold_body.inc
.end
