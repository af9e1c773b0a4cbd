* Suklat output latch

.subckt suklat_srlatch vdd vss lp ln q qb eq

* invert lp and ln
* The weaker pMOS puts the threshold below mid-supply, so the common dip of lp and ln before
* regeneration does not pull an output down.
XMlpn lpb lp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlpp lpb lp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlnn lnb ln vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlnp lnb ln vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* set side: q = nand(lp, qb)
* lp drives the pull-up directly, so q rises one stage after lp falls. The lp nMOS sits at the
* bottom of the stack, where its source stays at ground in either stored state.
XMsp1 q lp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMsp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsn2 q qb sx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsn1 sx lp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset side: qb = nand(ln, q), the mirror of the set side
XMrp1 qb ln vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMrp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn2 qb q rx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn1 rx ln vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* neutralise the pull-ups
* A pull-up's gate capacitance is larger with its output high (no pinch-off), which shifted the
* threshold towards the other decision by about 1 mV with 6u devices. Each 1u pMOS capacitor on
* lp or ln, with source and drain on an inverted copy of the pull-up's output, adds capacitance
* exactly in the other stored state. 3u pull-ups keep what the balance leaves under 0.6 mV at
* every corner; a twin pMOS to vdd balanced better but fought the copy's inverter for the whole
* evaluation phase.
XMcqn qc q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcqp qc q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcqbn qbc qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcqbp qbc qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMsd qc lp qc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrd qbc ln qbc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull the other output down
* These let qb fall while q rises, instead of one NAND stage later.
XMqn q lnb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMqbn qb lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* detect a decision: eq = lpb or lnb
* eq stays high into the reset phase until lp and ln are precharged again, so the preamp
* outputs are still shorted while a new input arrives.
XMep1 ex lpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMep2 eqn lnb ex vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMen1 eqn lpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMen2 eqn lnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMeqn eq eqn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMeqp eq eqn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimate wire loads
Cw_lpb lpb vss 1f
Cw_lnb lnb vss 1f
Cw_q q vss 2f
Cw_qb qb vss 2f
Cw_sx sx vss 0.5f
Cw_rx rx vss 0.5f
Cw_ex ex vss 0.5f
Cw_eqn eqn vss 1f
Cw_qc qc vss 0.5f
Cw_qbc qbc vss 0.5f

.ends suklat_srlatch
