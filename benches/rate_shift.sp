* Suklat rate shift at code zero, one mismatch sample

.include ../cells/suklat_core.spice
.param tclk=2n slowbit=0 sidebit=0 dall=0 priors=3
.csparam mode_first=0 mode_last=1 code_first=0 code_last=0 nwide=12 nnarrow=9 wide=0.02 narrow=0.002
.include memory_body.inc
.end
