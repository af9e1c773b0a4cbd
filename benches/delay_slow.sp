* Suklat delay, slow range at 125 MS/s

.include ../cells/suklat_core.spice
.param tclk=8n slowbit=1 tstep=20p
.csparam range_first=1 range_last=1 do_pattern=1 nbisect=10 nevals=3
.csparam tclk_fast=2n tstep_fast=10p tclk_slow=8n tstep_slow=20p
.include threshold_body.inc
.end
