* Suklat bias block bench
.option method=gear reltol=1e-4
.param edge=50p

* supplies and reference
* vdd ramps from zero in the slow range, which then changes to fast at 2.0 us and back at 2.5 us
VDD vdd 0 pwl(0 0 100n {vdd})
IREF 0 iref 10u
RREF iref 0 10meg
VSLOW slow 0 pwl(0 0 100n {vdd} 2u {vdd} {2u+edge} 0 2.5u 0 {2.5u+edge} {vdd})

XBIAS vdd 0 iref slow vtail vbn vbf suklat_bias

* load vtail with the preamp tail
* The drain steps by 0.15 V at 3.1 us and back 1 ns later, as in an input overload.
VTD td 0 pwl(0 0.3 3.1u 0.3 {3.1u+edge} 0.45 3.101u 0.45 {3.101u+edge} 0.3)
XTAIL td vtail 0 0 sg13_lv_nmos w=32u l=0.4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* hold a twin tail at vtail from before the kick
* The twin sees the same drain step with an ideal gate, so the difference of the two drain
* currents is the part that vtail's own movement causes.
Ebuffer vsample 0 vtail 0 1
Shold vsample vheld hold 0 sample_switch
.model sample_switch sw vt=0.5 ron=1 roff=1e12
Vhold hold 0 pwl(0 1 3.09u 1 {3.09u+edge} 0)
Cheld vheld 0 1n
Etwin vtwin 0 vheld 0 1
VTWIN twin 0 pwl(0 0.3 3.1u 0.3 {3.1u+edge} 0.45 3.101u 0.45 {3.101u+edge} 0.3)
XTWIN twin vtwin 0 0 sg13_lv_nmos w=32u l=0.4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* load vbn with the 255 DAC units and the DAC's 17 bleed units, and vbf with its bias reference
VDU du 0 0.2
XUNITS du vbn 0 0 sg13_lv_nmos w=76.5u l=1u ng=255 as=14.58p ad=14.58p ps=174u pd=174u
VDB db 0 0.2
XDACBLEED db vbn 0 0 sg13_lv_nmos w=5.1u l=1u ng=17 as=1.05p ad=0.96p ps=12.3u pd=11.1u
XDACREF db vbf 0 0 sg13_lv_nmos w=0.6u l=1u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u

.save v(vtail) v(vbn) v(vbf) v(vheld) i(VDD) i(VTD) i(VTWIN) i(VDU)
.tran 10p 3.3u 0 20p
.control
set num_threads=1
echo "ramping vdd, changing range twice and kicking the tail"
run
let itail = -i(VTD)
let iunit = -i(VDU)/255
let idd = -i(VDD)

* measure both ranges
meas tran itail_fast avg itail from=2.4u to=2.5u
meas tran iunit_fast avg iunit from=2.4u to=2.5u
meas tran iunit_slow avg iunit from=2.9u to=3.0u
meas tran idd_fast avg idd from=2.4u to=2.5u
meas tran idd_slow avg idd from=2.9u to=3.0u
let tail_ua = itail_fast*1e6
let unit_fast_ua = iunit_fast*1e6
let unit_slow_ua = iunit_slow*1e6
let supply_fast_ua = idd_fast*1e6
let supply_slow_ua = idd_slow*1e6
print tail_ua unit_fast_ua unit_slow_ua supply_fast_ua supply_slow_ua

* settle after each range change
let error_fast = abs(iunit/iunit_fast - 1)
let error_slow = abs(iunit/iunit_slow - 1)
meas tran settled_fast when error_fast=0.02 fall=last from=2u to=2.5u
meas tran settled_slow when error_slow=0.02 fall=last from=2.5u to=3u
let settle_to_fast_ns = (settled_fast - 2u)*1e9
let settle_to_slow_ns = (settled_slow - 2.5u)*1e9
print settle_to_fast_ns settle_to_slow_ns

* hold vtail through both range changes
meas tran vtail_range_max max v(vtail) from=2u to=3u
meas tran vtail_range_min min v(vtail) from=2u to=3u
let range_vtail_mv = (vtail_range_max - vtail_range_min)*1e3
print range_vtail_mv

* hold vbf through both range changes
meas tran vbf_range_max max v(vbf) from=2u to=3u
meas tran vbf_range_min min v(vbf) from=2u to=3u
meas tran vbf_before avg v(vbf) from=1.9u to=2u
let range_vbf_mv = (vbf_range_max - vbf_range_min)*1e3
let vbf_dev = abs(v(vbf)/vbf_before - 1)
meas tran vbf_settled when vbf_dev=0.002 fall=last from=2u to=2.5u
let vbf_settle_ns = (vbf_settled - 2u)*1e9
print range_vbf_mv vbf_settle_ns

* kick the tail's drain
meas tran vtail_held find v(vheld) at=3.099u
meas tran itail_held find itail at=3.099u
let vtail_dev = abs(v(vtail) - vtail_held)
let itail_dev = abs(itail - (-i(VTWIN)))
meas tran vtail_kick max vtail_dev from=3.1u to=3.3u
meas tran itail_kick max itail_dev from=3.1u to=3.3u
let kick_vtail_mv = vtail_kick*1e3
let kick_tail_pct = itail_kick/itail_held*100
print kick_vtail_mv kick_tail_pct

* power up
meas tran vtail_final avg v(vtail) from=1.9u to=2u
meas tran vbn_final avg v(vbn) from=1.9u to=2u
let vtail_rise = v(vtail)/vtail_final - 0.99
let vbn_rise = v(vbn)/vbn_final - 0.99
meas tran vtail_up when vtail_rise=0 rise=1
meas tran vbn_up when vbn_rise=0 rise=1
let powerup_vtail_ns = vtail_up*1e9
let powerup_vbn_ns = vbn_up*1e9
print powerup_vtail_ns powerup_vbn_ns
.endc
.end
