* telota stage 2: nmos common source, miller cc with nulling rz on the quiet side
.subckt telota_stage2 d1p d1n op on vbp vrz vdd vss

* common source
XM5p op d1p vss vss sg13_lv_nmos w=4u l=8u ng=4 ; 0.8 uA, IC 8, four load fingers, so d1 tracks cmc
XM5n on d1n vss vss sg13_lv_nmos w=4u l=8u ng=4 ; same as XM5p

* loads
XM6p op vbp vdd vdd sg13_lv_pmos w=64u l=4u ng=8 ; 0.8 uA, eight vbp units, IC 1.1
XM6n on vbp vdd vdd sg13_lv_pmos w=64u l=4u ng=8 ; same as XM6p

* miller compensation, bottom plate on the output
XCcp zp op cap_cmim w=63.2u l=63.2u ; 6.0 pF, with Rz sets the closed-loop shelf above the band against the reset-mode margin
XCcn zn on cap_cmim w=63.2u l=63.2u ; same as XCcp

* nulling resistor between cc and d1, where the node is quiet
XMzp zp vrz d1p vss sg13_lv_nmos w=1.3u l=2u ; triode, about 165 kOhm (2.1 / gm5) from the vrz replica stack
XMzn zn vrz d1n vss sg13_lv_nmos w=1.3u l=2u ; same as XMzp

.ends telota_stage2
