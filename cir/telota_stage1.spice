* telota stage 1: pmos input pair, cmc-driven nmos loads
.subckt telota_stage1 ip in d1p d1n cmc vcm vbp vdd vss

* tail
XM0 tail vbp vdd vdd sg13_lv_pmos w=256u l=4u ng=32 ; 3.2 uA, 32 vbp units, IC 1.1, moderate inversion for 0.1 V headroom at ss

* input pair
* More current than the plan's 1 uA lowers the thermal and load noise; the gate-current
* shot noise grows with it, so the pair stops at 1.6 uA.
XM1p d1p ip tail tail sg13_lv_pmos w=45u l=1.5u ng=5 ; 1.6 uA, IC 1.2, gm 43 uS, 68 um2, short and wide for less gate current per um2
XM1n d1n in tail tail sg13_lv_pmos w=45u l=1.5u ng=5 ; same as XM1p

* loads, wholly on cmc so that high outputs switch them off
XM3p d1p cmc vss vss sg13_lv_nmos w=8u l=8u ng=8 ; 1.6 uA, IC 8, eight fingers of the cmc diode unit, low W/L for a higher early voltage
XM3n d1n cmc vss vss sg13_lv_nmos w=8u l=8u ng=8 ; same as XM3p

* tail bypass on vcm
* With the outputs and so the pair's gates high, the pair is off and the tail current
* flows through these into d1, which turns stage 2 on and pulls the outputs down.
XM2p d1p vcm tail tail sg13_lv_pmos w=1u l=10u ; 1/300 of the pair's W/L, takes a few nA while the input nodes sit near vcm
XM2n d1n vcm tail tail sg13_lv_pmos w=1u l=10u ; same as XM2p

.ends telota_stage1
