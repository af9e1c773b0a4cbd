* Suklat fixed controls

* hold the trim code from parameters: sidebit, dall (every magnitude bit)
VSHORT short 0 0
VSLOWA slow_a 0 {slowbit*vdd}
VSIDE side 0 {sidebit*vdd}
VD7 d7 0 {dall*vdd}
VD6 d6 0 {dall*vdd}
VD5 d5 0 {dall*vdd}
VD4 d4 0 {dall*vdd}
VD3 d3 0 {dall*vdd}
VD2 d2 0 {dall*vdd}
VD1 d1 0 {dall*vdd}
VD0 d0 0 {dall*vdd}
