* telota ota core: stage 1, stage 2 and the dda cmfb
.include telota_stage1.spice
.include telota_stage2.spice
.include telota_cmfb.spice

.subckt telota_core ip in op on sp sn vcm vbp vrz rst vdd vss
X1 ip in d1p d1n cmc vcm vbp vdd vss telota_stage1
X2 d1p d1n op on vbp vrz rst vdd vss telota_stage2
X3 sp sn vcm cmc vbp vdd vss telota_cmfb
.ends telota_core
