* telota cmfb: differential-difference amplifier sensing the outputs at gates
.subckt telota_cmfb sp sn vcm cmc vbp vdd vss

* split tails, one per device, so the pair's source node needs no drop at balance
XMtsp tsp vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2 ; 0.2 uA, two vbp units
XMtrp trp vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2 ; same as XMtsp
XMtsn tsn vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2 ; same as XMtsp
XMtrn trn vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2 ; same as XMtsp

* pair on sp
XMsp cmc sp tsp tsp sg13_lv_pmos w=40u l=1u ng=4 ; 0.2 uA, IC 0.08, wide and short for a low source-gate voltage, so the tail stays saturated at the 0.65 V peak at ss
XMrp vss vcm trp trp sg13_lv_pmos w=40u l=1u ng=4 ; reference side, drain to vss so that it adds no noise to d1
XRdp1 tsp rdp vss rhigh w=0.5u l=368u ; 2 MOhm degeneration in two pieces, linear over 0.25 V and a low cm transconductance
XRdp2 rdp trp vss rhigh w=0.5u l=368u ; second piece

* pair on sn
XMsn cmc sn tsn tsn sg13_lv_pmos w=40u l=1u ng=4 ; same as XMsp
XMrn vss vcm trn trn sg13_lv_pmos w=40u l=1u ng=4 ; same as XMrp
XRdn1 tsn rdn vss rhigh w=0.5u l=368u ; same as XRdp1
XRdn2 rdn trn vss rhigh w=0.5u l=368u ; same as XRdp2

* cmc diode
XMc cmc cmc vss vss sg13_lv_nmos w=2u l=8u ng=2 ; 0.4 uA, two fingers of the stage-1 load unit

.ends telota_cmfb
