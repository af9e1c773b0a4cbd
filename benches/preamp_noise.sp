* Suklat preamplifier noise, fast range

* power and bias the block
* 9.375 uA into a 1u/0.4u diode gives the 32u/0.4u tail its 300 uA.
Vdd vdd 0 {vdd}
Ibias 0 vtail 9.375u
Xdiode vtail vtail 0 0 sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vslow slow 0 0
Vshort short 0 0
Veq eq 0 0

* drive the inputs through noiseless 200 ohm
* The source's own noise is not the comparator's, so only the block's devices count.
Vcm cm 0 {vcm}
Vd diff 0 dc 0 ac 1
Ep src_p cm diff 0 0.5
En src_n cm diff 0 -0.5
Rsrc_p src_p inp 200 noisy=0
Rsrc_n src_n inn 200 noisy=0

Xdut vdd 0 inp inn short eq outp outn vtail slow suklat_preamp

* load the outputs with the latch inputs
Clatch_p outp 0 30f
Clatch_n outn 0 30f

.control
set num_threads=1

* integrate over the latch's integration window
* 1/(2 x 100 ps): 100 ps is shorter than any integration time that the comparator's noise bench
* has measured (130 to 270 ps), so the band is wide enough at every corner.
op
noise v(outp,outn) vd dec 40 1meg 5g
setplot noise2
let input_rms_mv = inoise_total*1e3
echo "input_rms_mv = $&input_rms_mv"
.endc
.end
