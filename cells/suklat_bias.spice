* Suklat bias

.subckt suklat_bias vdd vss iref slow vtail vbn vbf

* set the DAC unit currents
* Each is the current of one diode finger, which the DAC units at 0.2 V drain follow within 1%
* at typical. Tune them here against the trim range.
.param unit_fast=0.33u unit_slow=0.11u

* scale the feed fingers
* A 4u finger feeds 1.25 uA, so the nominal feeds are 24 and 6 such fingers.
.param fast_finger={4u*unit_fast/0.30u}
.param slow_finger={4u*unit_slow/0.10u}

* take the reference
* The cascode gate sits on iref, 0.25 V above the mirror gate, so the mirror drains sit near
* 0.2 V and the sink keeps headroom under the pMOS diode at 1.08 V. Fingers of 1u/4u at
* 1.25 uA keep gm/Id near 11 for matching.
Xres_ref iref ngate vss rppd w=0.5u l=50u b=0
XMref_cas ngate iref nref_mid vss sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMref nref_mid ngate vss vss sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* sink the pMOS reference
* 2 of the 8 reference fingers give 2.5 uA
XMsink nsink_mid ngate vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMsink_cas pcas iref nsink_mid vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* mirror into pMOS
* Same wide-swing scheme, 0.15 V between the gates at 2.5 uA. Fingers of 4u/1u run near
* 0.3 uA per square, so Vsg stays under 0.5 V at slow_cold.
Xres_pref pgate pcas vss rppd w=0.5u l=115u b=0
XMpref pref_mid pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMpref_cas pgate pcas pref_mid vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* feed the fast DAC diode
XMfeed_fast fast_mid pgate vdd vdd sg13_lv_pmos w={24*fast_finger} l=1u ng=24 as={4.86u*fast_finger} ad={4.56u*fast_finger} ps={9.72u+26*fast_finger} pd={9.12u+24*fast_finger}
XMfeed_fast_cas fast_top pcas fast_mid vdd sg13_lv_pmos w={24*fast_finger} l=1u ng=24 as={4.86u*fast_finger} ad={4.56u*fast_finger} ps={9.72u+26*fast_finger} pd={9.12u+24*fast_finger}

* feed the slow DAC diode
XMfeed_slow slow_mid pgate vdd vdd sg13_lv_pmos w={6*slow_finger} l=1u ng=6 as={1.44u*slow_finger} ad={1.14u*slow_finger} ps={2.88u+8*slow_finger} pd={2.28u+6*slow_finger}
XMfeed_slow_cas slow_top pcas slow_mid vdd sg13_lv_pmos w={6*slow_finger} l=1u ng=6 as={1.44u*slow_finger} ad={1.14u*slow_finger} ps={2.88u+8*slow_finger} pd={2.28u+6*slow_finger}

* feed the tail replica
* 3.6u fingers give 2.25 uA. The tail carries 133 times that, 300 uA, because the stack of
* eight runs 4% under an eighth of one finger.
XMfeed_tail tail_mid pgate vdd vdd sg13_lv_pmos w=7.2u l=1u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u
XMfeed_tail_cas vtail pcas tail_mid vdd sg13_lv_pmos w=7.2u l=1u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u

* replicate the tail
* Eight tail fingers (2u/0.4u) in series on one strip. A single narrow device (0.4u/0.4u)
* drifts from the tail by over 30% between slow_cold and fast_hot through its narrow-width
* Vth, while the stack tracks within about 1%. Inner regions are shared, half to each device.
XMrep1 vtail vtail rep1 vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u
XMrep2 rep1 vtail rep2 vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
XMrep3 rep2 vtail rep3 vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
XMrep4 rep3 vtail rep4 vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
XMrep5 rep4 vtail rep5 vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
XMrep6 rep5 vtail rep6 vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
XMrep7 rep6 vtail rep7 vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.38p ad=0.38p ps=2.38u pd=2.38u
XMrep8 rep7 vtail vss vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u

* hold vtail
* 3 pF keeps vtail within 0.8 mV when the tail's drain steps by 0.15 V. The replica runs
* at 2.25 uA, so vtail takes about 1.1 us to settle at power-up.
Xcap_tail vtail vss cap_cmim w=44.7u l=44.7u

* diode the DAC units
* The DAC's own unit finger (0.3u/1u), always on in both ranges. 100 fingers at 30 uA settle
* vbn within 6 ns and 75 at 7.5 uA within 24 ns. Each diode is cascoded by the same fingers
* with its gate one resistor drop (0.22 V) above vbn, which holds the diode's drain near the
* units' 0.2 V. A plain diode at Vds = Vgs left the units 11% low at slow_cold. The fast
* diode's gate also leaves the block as vbf for the DAC's cascode bias, in both ranges.
Xres_fast fast_top vbf vss rppd w=0.5u l=14u b=0
XMdiode_fast_cas vbf fast_top fast_drain vss sg13_lv_nmos w=30u l=1u ng=100 as=5.79p ad=5.7p ps=69.2u pd=68u
XMdiode_fast fast_drain vbf vss vss sg13_lv_nmos w=30u l=1u ng=100 as=5.79p ad=5.7p ps=69.2u pd=68u
Xres_slow slow_top vbn_slow vss rppd w=0.5u l=60u b=0
XMdiode_slow_cas vbn_slow slow_top slow_drain vss sg13_lv_nmos w=22.5u l=1u ng=75 as=4.32p ad=4.32p ps=51.6u pd=51.6u
XMdiode_slow slow_drain vbn_slow vss vss sg13_lv_nmos w=22.5u l=1u ng=75 as=4.32p ad=4.32p ps=51.6u pd=51.6u

* invert the range
* sized to turn the 16u switch on within 0.1 ns
XMslowb_n slowb slow vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMslowb_p slowb slow vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* select the DAC bias
* nMOS only, because at slow_cold vbn is 0.4 V and a pMOS would have barely 0.4 V of drive.
* 4u took 6.1 ns to settle into the fast range there; 16u keeps the switch under 400 ohm.
XMsel_fast vbn slowb vbf vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMsel_slow vbn slow vbn_slow vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* wire loads, estimated until drawn
Cw_ngate ngate vss 3f
Cw_nref_mid nref_mid vss 2f
Cw_nsink_mid nsink_mid vss 2f
Cw_pcas pcas vss 8f
Cw_pgate pgate vss 8f
Cw_pref_mid pref_mid vss 2f
Cw_fast_mid fast_mid vss 4f
Cw_slow_mid slow_mid vss 2f
Cw_tail_mid tail_mid vss 2f
Cw_fast_top fast_top vss 4f
Cw_slow_top slow_top vss 4f
Cw_vbf vbf vss 10f
Cw_vbn_slow vbn_slow vss 8f
Cw_fast_drain fast_drain vss 4f
Cw_slow_drain slow_drain vss 3f
Cw_slowb slowb vss 3f

.ends suklat_bias
