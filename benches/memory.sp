* Suklat decision memory and rate shift

.include ../cells/suklat_core.spice
.param tclk=2n slowbit=0 sidebit=0 dall=0 priors=3
* a subset of modes and codes runs with --at, e.g. mfirst=0 mlast=1 clast=0; group=0 runs the fast
* range's two clocks and group=1 the slow range, so that a sweep over group splits the bench in two
.param mfirst=0 mlast=2 cfirst=0 clast=2 group=-1
.csparam mode_first={group < 0 ? mfirst : 2*group} mode_last={group < 0 ? mlast : 1+group}
.csparam code_first={cfirst} code_last={clast} nwide=12 nnarrow=9 wide=0.02 narrow=0.002
.include memory_body.inc
.end
