* Suklat output latch

.subckt suklat_srlatch vdd vss lp ln q qb eq

* invert lp and ln
* These inverters are the only load on lp and ln, and their state follows lp and ln alone, so the
* latch's regenerating nodes carry the same load whatever decision is stored. Driving the NAND
* latch from lp and ln directly moved the threshold by 0.6 mV with the stored state.
* The weaker pMOS keeps the threshold below mid-supply, so the common dip of lp and ln before
* regeneration does not trip them. 2u/4u released eq 0.1 ns sooner but doubled the memory left by
* their Miller capacitance and slowed the latch's regeneration.
XMlpn lpb lp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlpp lpb lp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlnn lnb ln vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlnp lnb ln vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* restore lp and ln
XMldn lpd lpb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMldp lpd lpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrdn lnd lnb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrdp lnd lnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* set side: q = nand(lpd, qb)
XMsp1 q lpd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMsp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsn2 q qb sx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsn1 sx lpd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset side: qb = nand(lnd, q), the mirror of the set side
XMrp1 qb lnd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMrp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn2 qb q rx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn1 rx lnd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull the other output down
* These let the falling output move two gates after lp or ln, one gate ahead of the NAND.
XMqn q lnb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMqbn qb lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* detect a decision: eq = lpb or lnb
* eq stays high into the reset phase until lp and ln are precharged again, so the preamp outputs
* stay shorted while the latch's precharge kicks them. A faster detector on lpd and lnd released
* eq 0.1 ns sooner, which left the outputs less time to recover from 0.5 V at full code.
XMep1 ex lpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMep2 eqn lnb ex vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMen1 eqn lpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMen2 eqn lnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMeqn eq eqn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMeqp eq eqn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimate wire loads
Cw_lpb lpb vss 1f
Cw_lnb lnb vss 1f
Cw_lpd lpd vss 1f
Cw_lnd lnd vss 1f
Cw_q q vss 2f
Cw_qb qb vss 2f
Cw_sx sx vss 0.5f
Cw_rx rx vss 0.5f
Cw_ex ex vss 0.5f
Cw_eqn eqn vss 1f

.ends suklat_srlatch
