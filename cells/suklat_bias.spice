* Suklat bias

.subckt suklat_bias vdd vss iref slow vtail vdac

* invert the range
XMslowbn slowb slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMslowbp slowb slow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* take the reference
* two stacked diodes of 4 units (1u/1u at 2.5 uA), long for mirror matching; the top one sets the cascode gates
XMreftop iref iref refx vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMref refx refx vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* sink the fast DAC diode
* 12 reference units give 30 uA for 75 DAC units at 0.40 uA each
XMsinkf sinkf refx vss vss sg13_lv_nmos w=12u l=1u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u
XMcascf vdacf iref sinkf vss sg13_lv_nmos w=12u l=1u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u

* sink the slow DAC diode
* 4 reference units give 10 uA for 61 DAC units at 0.164 uA, the fast current over the pair's gm ratio of 2.45
XMsinks sinks refx vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMcascs vdacs iref sinks vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* mirror the DAC unit
* diodes of DAC units (0.3u/0.6u), wide enough that vdac settles in three fast cycles after a range change
XMdiodef vdacf vdacf vdd vdd sg13_lv_pmos w=22.5u l=0.6u ng=75 as=4.32p ad=4.32p ps=51.6u pd=51.6u
XMdiodes vdacs vdacs vdd vdd sg13_lv_pmos w=18.3u l=0.6u ng=61 as=3.522p ad=3.522p ps=42.08u pd=42.08u

* feed the tail replicas
* slow DAC units: 73 give 12 uA (fast tail 300 uA at 1:25), 7 give 1.15 uA (slow tail 73 uA at 1:64);
* the fast replica carries more so that vtail settles within three fast cycles of a range change
XMfeedf vtailf vdacs vdd vdd sg13_lv_pmos w=21.9u l=0.6u ng=73 as=4.206p ad=4.206p ps=50.24u pd=50.24u
XMfeeds vtails vdacs vdd vdd sg13_lv_pmos w=2.1u l=0.6u ng=7 as=0.444p ad=0.444p ps=5.36u pd=5.36u

* replicate the tail
* 1.28u and 0.5u against the tail's 32u/0.4u: ratios of 25 and 64
XMrepf vtailf vtailf vss vss sg13_lv_nmos w=1.28u l=0.4u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
XMreps vtails vtails vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* select the tail bias
XMtfn vtail slowb vtailf vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMtfp vtail slow vtailf vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMtsn vtail slow vtails vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMtsp vtail slowb vtails vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* select the DAC bias
XMdfn vdac slowb vdacf vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMdfp vdac slow vdacf vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMdsn vdac slow vdacs vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMdsp vdac slowb vdacs vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* wire loads, estimated until drawn
Cw_slowb slowb vss 3f
Cw_refx refx vss 3f
Cw_sinkf sinkf vss 2f
Cw_sinks sinks vss 2f
Cw_vdacf vdacf vss 10f
Cw_vdacs vdacs vss 15f
Cw_vtailf vtailf vss 4f
Cw_vtails vtails vss 4f

.ends suklat_bias
