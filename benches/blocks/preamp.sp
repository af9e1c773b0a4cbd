* Suklat preamplifier block testbench

.param ibias=9.375u range=0 eqon=1 shorted=0 vdiff=0 period=2n

* power the block
Vdd vdd 0 {vdd}

* replicate the tail bias
* The slow range keeps the same gate voltage; the tail's degeneration sets its current.
Ibias 0 vtail {ibias}
Xdiode vtail vtail 0 0 sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the inputs
* The input steps to -0.4 V at the falling clock edge 2.5 periods in, and back to +1 mV one
* period later, so the recovery figure sees only the reset phase. The source resistors are
* noiseless so that noise_in_uv is the block's own.
Vcm cm 0 {vcm}
Vd diff 0 dc {vdiff} ac 1 pwl(0 1m {2.5*period} 1m {2.5*period+50p} -0.4 {3.5*period} -0.4 {3.5*period+50p} 1m)
Ep src_p cm diff 0 0.5
En src_n cm diff 0 -0.5
Rsrc_p src_p inp 200 noisy=0
Rsrc_n src_n inn 200 noisy=0

* drive the control pins
* eq is high from 0.3 ns after each rising clock edge until the falling edge.
Vslow slow 0 {range*vdd}
Vshort short 0 {shorted*vdd}
Veq eq 0 pulse(0 {eqon*vdd} 0.3n 50p 50p {period/2-0.4n} {period})

Xdut vdd 0 inp inn short eq outp outn vtail slow suklat_preamp

* load the outputs
Clatch_p outp 0 25f
Clatch_n outn 0 25f

.control
set num_threads=1
set noaskquit

echo "fast range"
op
let gm_fast_ms = 1000*@n.xdut.xin_p.nsg13_lv_nmos[gm]
let vocm_fast = (v(outp)+v(outn))/2
echo "gm_fast_ms = $&gm_fast_ms"
let vgs_vdsat_v = v(inp)-v(xdut.tail)+@n.xdut.xtail.nsg13_lv_nmos[vdss]
echo "vocm_fast = $&vocm_fast"
echo "vgs_vdsat_v = $&vgs_vdsat_v"

ac dec 40 1k 20g
let gain = mag(v(outp)-v(outn))
let gain_fast = gain[0]
let gain_3db = gain_fast/sqrt(2)
meas ac f3_fast_hz when gain=gain_3db fall=1
let tau_fast_ps = 1e12/(2*pi*f3_fast_hz)
echo "gain_fast = $&gain_fast"
echo "tau_fast_ps = $&tau_fast_ps"

noise v(outp,outn) vd dec 40 1meg 2g
let noise_in_uv = 1e6*inoise_total
echo "noise_in_uv = $&noise_in_uv"

tran 1p 8.2n 0 5p
let vod = v(outp)-v(outn)
meas tran vod_fast_v find vod at=8n
let recover_fast_mv = 1000*vod_fast_v
echo "recover_fast_mv = $&recover_fast_mv"

alterparam eqon=0
reset
tran 1p 8.2n 0 5p
let vod = v(outp)-v(outn)
meas tran vod_noeq_fast_v find vod at=8n
meas tran ivdd_fast_a avg i(vdd) from=3n to=5n
let recover_noeq_fast_mv = 1000*vod_noeq_fast_v
let idd_fast_ua = -1e6*ivdd_fast_a
echo "recover_noeq_fast_mv = $&recover_noeq_fast_mv"
echo "idd_fast_ua = $&idd_fast_ua"

echo "short switch"
alterparam eqon=1
alterparam shorted=1
alterparam vdiff=10m
reset
op
let vsw = v(inp)-v(inn)
let rshort_ohm = vsw/((10m-vsw)/400)
echo "rshort_ohm = $&rshort_ohm"

echo "slow range"
alterparam shorted=0
alterparam vdiff=0
alterparam range=1
alterparam period=8n
reset
op
let gm_slow_ms = 1000*@n.xdut.xin_p.nsg13_lv_nmos[gm]
let vocm_slow = (v(outp)+v(outn))/2
echo "gm_slow_ms = $&gm_slow_ms"
echo "vocm_slow = $&vocm_slow"

ac dec 40 1k 20g
let gain = mag(v(outp)-v(outn))
let gain_slow = gain[0]
let gain_3db = gain_slow/sqrt(2)
meas ac f3_slow_hz when gain=gain_3db fall=1
let tau_slow_ps = 1e12/(2*pi*f3_slow_hz)
echo "gain_slow = $&gain_slow"
echo "tau_slow_ps = $&tau_slow_ps"

tran 1p 32.5n 0 10p
let vod = v(outp)-v(outn)
meas tran vod_slow_v find vod at=32n
let recover_slow_mv = 1000*vod_slow_v
echo "recover_slow_mv = $&recover_slow_mv"

alterparam eqon=0
reset
tran 1p 32.5n 0 10p
let vod = v(outp)-v(outn)
meas tran vod_noeq_slow_v find vod at=32n
meas tran ivdd_slow_a avg i(vdd) from=12n to=20n
let recover_noeq_slow_mv = 1000*vod_noeq_slow_v
let idd_slow_ua = -1e6*ivdd_slow_a
echo "recover_noeq_slow_mv = $&recover_noeq_slow_mv"
echo "idd_slow_ua = $&idd_slow_ua"
.endc

.end
