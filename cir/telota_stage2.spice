* telota stage 2: nmos common source, miller cc with nulling rz on the quiet side
.subckt telota_stage2 d1p d1n op on vbp vrz vdd vss

* common source
XM5p op d1p vss vss sg13_lv_nmos w=4u l=8u ng=4 ; 0.8 uA, IC 8, four load fingers, so d1 tracks cmc
XM5n on d1n vss vss sg13_lv_nmos w=4u l=8u ng=4 ; same as XM5p

* loads
XM6p op vbp vdd vdd sg13_lv_pmos w=64u l=4u ng=8 ; 0.8 uA, eight vbp units, IC 1.1
XM6n on vbp vdd vdd sg13_lv_pmos w=64u l=4u ng=8 ; same as XM6p

* miller compensation, bottom plate on the output
XCcp zp op cap_cmim w=44.7u l=44.7u ; 3.0 pF, crossover beta gm1 / (2 pi Cc) near 100 kHz
XCcn zn on cap_cmim w=44.7u l=44.7u ; same as XCcp

* nulling resistor between cc and d1, where the node is quiet
XMzp zp vrz d1p vss sg13_lv_nmos w=0.7u l=2u ; triode, 307 kOhm (3.9 / gm5) from the vrz replica stack, sets the zero near the output pole in reset
XMzn zn vrz d1n vss sg13_lv_nmos w=0.7u l=2u ; same as XMzp

.ends telota_stage2
