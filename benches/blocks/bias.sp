* Suklat bias block bench

* supplies and reference
VDD vdd 0 {vdd}
IREF 0 iref 10u
RREF iref 0 10meg
VSLOW slow 0 pwl(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0)

XBIAS vdd 0 iref slow vtail vdac suklat_bias

* load with the preamp tail and the full DAC
VTD td 0 0.3
XTAIL td vtail 0 0 sg13_lv_nmos w=32u l=0.4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
VDD2 dd 0 {vcm}
XDAC dd vdac vdd vdd sg13_lv_pmos w=76.5u l=0.6u ng=255 as=14.58p ad=14.58p ps=174u pd=174u

.csparam vddc={vdd}
.tran 0.1n 600n 0 0.1n
.control
run
let itail = -i(VTD)
let idac = i(VDD2)
let idd = -i(VDD)
meas tran itail_fast avg itail from=150n to=200n
meas tran itail_slow avg itail from=350n to=400n
meas tran idac_fast avg idac from=150n to=200n
meas tran idac_slow avg idac from=350n to=400n
meas tran idd_fast avg idd from=150n to=200n
meas tran idd_slow avg idd from=350n to=400n
let itail_fast_ua = itail_fast*1e6
let itail_slow_ua = itail_slow*1e6
let idac_fast_ua = idac_fast*1e6
let idac_slow_ua = idac_slow*1e6
let bias_fast_ua = (idd_fast - idac_fast)*1e6
let bias_slow_ua = (idd_slow - idac_slow)*1e6
print itail_fast_ua itail_slow_ua idac_fast_ua idac_slow_ua bias_fast_ua bias_slow_ua

* settle after each range change
let errs = abs(idac/idac_slow - 1)
let errf = abs(idac/idac_fast - 1)
meas tran settle_to_slow when errs=0.02 fall=last from=200n to=400n
meas tran settle_to_fast when errf=0.02 fall=last from=400n to=600n
let dac_settle_slow_ns = (settle_to_slow - 200n)*1e9
let dac_settle_fast_ns = (settle_to_fast - 400n)*1e9
print dac_settle_slow_ns dac_settle_fast_ns
.endc
.end
