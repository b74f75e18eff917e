.subckt telota_bias iref vbp vrz vpr vsource vdd vss
* reference mirror, cascoded because the lv nmos current moves 40 % between 0.2 V and 0.9 V drain
XM1 refbottom refbottom vss vss sg13_lv_nmos w=2u l=4u  ; IC 1.0, takes iref
XM17 iref iref refbottom vss sg13_lv_nmos w=2u l=4u  ; IC 1.0, cascode bias diode
XM2 mirrorbottom refbottom vss vss sg13_lv_nmos w=2u l=4u  ; IC 1.0, copies 0.1 uA to the pmos diode
XM18 vbp iref mirrorbottom vss sg13_lv_nmos w=2u l=4u  ; IC 1.0, cascode holds XM2 at the drain voltage of XM1
XM3 vbp vbp vdd vdd sg13_lv_pmos w=8u l=4u  ; IC 1.1, pmos unit of the core

* rz bias
XM4 vrz vbp vdd vdd sg13_lv_pmos w=8u l=4u  ; IC 1.1, one unit, 0.1 uA
XM5 vrz vrz zbottom vss sg13_lv_nmos w=1u l=4u  ; IC 2.0, top diode
XM6 zbottom zbottom vss vss sg13_lv_nmos w=0.4u l=8u  ; IC 10, current density and length of stage-2 M5, so its top sits at d1

* pseudo-resistor sink line, 3.1 nA into three element sinks
* A long copy of vbp carries about 20 % more than its aspect ratio gives, so
* the currents noted on the stack below are the simulated ones.
XM7 pr1 vbp vdd vdd sg13_lv_pmos w=1u l=4u  ; IC 1.3 with XM8 and XM19 to XM21, 20u stack for a 1/32 copy
XM19 pr2 vbp pr1 vdd sg13_lv_pmos w=1u l=4u  ; segment 2 of 5
XM20 pr3 vbp pr2 vdd sg13_lv_pmos w=1u l=4u  ; segment 3 of 5
XM21 pr4 vbp pr3 vdd sg13_lv_pmos w=1u l=4u  ; segment 4 of 5
XM8 vpr vbp pr4 vdd sg13_lv_pmos w=1u l=4u  ; segment 5 of 5, 3.1 nA
XM9 vpr vpr prstack vss sg13_lv_nmos w=0.9u l=40u ng=3  ; IC 1.4, three element sinks as one diode, upper half
XM10 prstack vpr vss vss sg13_lv_nmos w=0.9u l=40u ng=3  ; lower half

* element source line, shared by both chains
* Its noise moves every element of a chain at once, so one diode for both sides
* puts it in common mode, where the amplifier rejects it.
XM11 vsource vsource vdd vdd sg13_lv_pmos w=1u l=10u  ; IC 0.2, 1 nA, diode for the element sources, half their width
XM12 vsource vpr sourcestack vss sg13_lv_nmos w=0.3u l=40u  ; IC 1.3, one element sink feeding the diode, upper half
XM13 sourcestack vpr vss vss sg13_lv_nmos w=0.3u l=40u  ; lower half
.ends telota_bias
