* telota cmfb: differential-difference amplifier sensing the outputs at gates
.subckt telota_cmfb sp sn vcm cmc vbp vdd vss

* split tails, one per device, so the pair's source node needs no drop at balance
XMtsp tsp vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ; 0.4 uA, four vbp units, so the tails add little to the cm error
XMtrp trp vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ; same as XMtsp
XMtsn tsn vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ; same as XMtsp
XMtrn trn vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ; same as XMtsp

* pair on sp
* The cm error is the current mismatch of diode, loads and tails over the pair's
* transconductance. 0.78 MOhm (simulated, tt) at 0.4 uA keeps the pair linear over
* 0.25 V and holds pm_cm at ff, where rhigh sits 32 % under it (0.53 MOhm).
XMsp cmc sp tsp tsp sg13_lv_pmos w=80u l=1u ng=8 ; 0.4 uA, IC 0.11, wide and short for a low source-gate voltage, so the tail stays saturated at the 0.65 V peak at ss
XMrp vss vcm trp trp sg13_lv_pmos w=80u l=1u ng=8 ; reference side, drain to vss so that it adds no noise to d1
XRdp1 tsp rdp vss rhigh w=0.5u l=120u ; 0.78 MOhm degeneration in two pieces at tt, 1.03 at ss, 0.53 at ff
XRdp2 rdp trp vss rhigh w=0.5u l=120u ; second piece

* pair on sn
XMsn cmc sn tsn tsn sg13_lv_pmos w=80u l=1u ng=8 ; same as XMsp
XMrn vss vcm trn trn sg13_lv_pmos w=80u l=1u ng=8 ; same as XMrp
XRdn1 tsn rdn vss rhigh w=0.5u l=120u ; same as XRdp1
XRdn2 rdn trn vss rhigh w=0.5u l=120u ; same as XRdp2

* cmc diode
XMc cmc cmc vss vss sg13_lv_nmos w=4u l=8u ng=4 ; 0.8 uA, four fingers of the stage-1 load unit, sized for its mismatch and a cmc pole near 2 MHz

.ends telota_cmfb
