* telota stage 2: nmos common source, miller cc with nulling rz on the quiet side
.subckt telota_stage2 d1p d1n op on vbp vrz rst vdd vss

* common source
XM5p op d1p vss vss sg13_lv_nmos w=3u l=8u ng=3 ; 0.6 uA, IC 8, three load fingers, so d1 tracks cmc
XM5n on d1n vss vss sg13_lv_nmos w=3u l=8u ng=3 ; same as XM5p

* loads
XM6p op vbp vdd vdd sg13_lv_pmos w=48u l=4u ng=6 ; 0.6 uA, six vbp units, IC 1.1
XM6n on vbp vdd vdd sg13_lv_pmos w=48u l=4u ng=6 ; same as XM6p

* miller compensation, bottom plate on the output
XCcp zp op cap_cmim w=70.7u l=70.7u ; 7.5 pF, with Rz sets the closed-loop shelf above the band against the reset-mode margin
XCcn zn on cap_cmim w=70.7u l=70.7u ; same as XCcp

* nulling resistor between cc and d1, where the node is quiet
XMzp zp vrz d1p vss sg13_lv_nmos w=1.1u l=2u ; triode, about 161 kOhm (1.55 / gm5) from the vrz replica stack
XMzn zn vrz d1n vss sg13_lv_nmos w=1.1u l=2u ; same as XMzp

* reset boost
* The reset-mode loop crosses over at a few hundred kHz, where 0.6 uA into Cc slews too
* slowly and the loop falls into a relaxation cycle. While rst is high more of M5 and M6
* is switched in at their own current density, so d1, and with it Rz, stays put.
XM5xp op g5p vss vss sg13_lv_nmos w=4u l=8u ng=4 ; 0.8 uA in reset, four load fingers, an even count so the rows keep their number
XM5xn on g5n vss vss sg13_lv_nmos w=4u l=8u ng=4 ; same as XM5xp
XM6xp op gxp vdd vdd sg13_lv_pmos w=64u l=4u ng=8 ; 0.8 uA in reset, eight vbp units
XM6xn on gxn vdd vdd sg13_lv_pmos w=64u l=4u ng=8 ; same as XM6xp

* boost gates, to d1 and vbp in reset, to the rails otherwise
XMg5p g5p rst d1p vss sg13_lv_nmos w=1u l=1u ; pass
XMg5n g5n rst d1n vss sg13_lv_nmos w=1u l=1u ; same as XMg5p
XMd5p g5p rstbp vss vss sg13_lv_nmos w=1u l=1u ; holds XM5xp off
XMd5n g5n rstbn vss vss sg13_lv_nmos w=1u l=1u ; same as XMd5p
XMgsp gxp rstbp vbp vdd sg13_lv_pmos w=1u l=1u ; pass
XMgsn gxn rstbn vbp vdd sg13_lv_pmos w=1u l=1u ; same as XMgsp
XMgup gxp rst vdd vdd sg13_lv_pmos w=1u l=1u ; holds XM6xp off
XMgun gxn rst vdd vdd sg13_lv_pmos w=1u l=1u ; same as XMgup

* rst inverted on each side, so every device has its mirror
XMiup rstbp rst vdd vdd sg13_lv_pmos w=1u l=1u ; inverter
XMiun rstbn rst vdd vdd sg13_lv_pmos w=1u l=1u ; same as XMiup
XMidp rstbp rst vss vss sg13_lv_nmos w=1u l=1u ; inverter
XMidn rstbn rst vss vss sg13_lv_nmos w=1u l=1u ; same as XMidp

.ends telota_stage2
