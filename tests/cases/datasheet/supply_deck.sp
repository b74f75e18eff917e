small deck in the form of the supply bench

.subckt telota_core ip in op on sp sn vcm vbp vrz vdd vss
Xtail tail vbp vdd vdd sg13_lv_pmos w=8u l=4u
Xpairp d1p ip tail tail sg13_lv_pmos w=9u l=1.5u
Xpairn tail in d1n tail sg13_lv_pmos w=9u l=1.5u
Xloadp d1p cmc vss vss sg13_lv_nmos w=1u l=8u
Xloadn d1n cmc vss vss sg13_lv_nmos w=1u l=8u
Xm5 op d1p vss vss sg13_lv_nmos w=1u l=8u
Xm6 vdd vbp op vdd sg13_lv_pmos w=8u l=4u
Xdda x3_tsp vbp vdd vdd sg13_lv_pmos w=8u l=4u
Xdummy vdd vdd vdd vdd sg13_lv_pmos w=8u l=4u
.ends telota_core

.subckt telota_bias iref vbp vdd vss
XM3 vbp vbp vdd vdd sg13_lv_pmos w=8u l=4u
XM1 iref iref vss vss sg13_lv_nmos w=2u l=4u
.ends telota_bias

.subckt telota_pr a b vdd vss
XM1 vsource vsource vdd vdd sg13_lv_pmos w=1u l=10u
XM2 vsource a vss vss sg13_hv_nmos w=1u l=10u
.ends telota_pr

.subckt telota inp inn outp outn vcm iref vdd vss
Xcore inp inn outp outn outp outn vcm vbp vrz vdd vss telota_core
Xbias iref vbp vdd vss telota_bias
Xpr inp outn vdd vss telota_pr
.ends telota

Vdd vdd 0 1.2
Xdut inp inn outp outn vcm iref vdd 0 telota

.control
tran 20n 50u
print idd_ua
.endc

.end
