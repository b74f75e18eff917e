.subckt telota_bias iref vbp vrz vpr vlk vdd vss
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

* pseudo-resistor sink line, 3.1 nA into eight thick-oxide units
* A long copy of vbp carries about 20 % more than its aspect ratio gives, so
* the currents noted on the stacks below are the simulated ones.
XM7 pr1 vbp vdd vdd sg13_lv_pmos w=1u l=4u  ; IC 1.3 with XM8 and XM19 to XM21, 20u stack for a 1/32 copy
XM19 pr2 vbp pr1 vdd sg13_lv_pmos w=1u l=4u  ; segment 2 of 5
XM20 pr3 vbp pr2 vdd sg13_lv_pmos w=1u l=4u  ; segment 3 of 5
XM21 pr4 vbp pr3 vdd sg13_lv_pmos w=1u l=4u  ; segment 4 of 5
XM8 vpr vbp pr4 vdd sg13_lv_pmos w=1u l=4u  ; segment 5 of 5, 3.1 nA
XM9 vpr vpr vss vss sg13_hv_nmos w=8u l=10u ng=8  ; IC 0.08, eight units of the element sink

* gate-current replica
* The replica is a 4 x 10u stack of 100 um2 of gate (one input device has 67.5 um2)
* run near the pair's current density, so it sits near the pair's Vsg with 3.6 nA.
XM10 lk4 vbp vdd vdd sg13_lv_pmos w=1.2u l=4u  ; IC 1.3 with XM11 and XM22 to XM24, 20u stack for a 1/28 copy
XM22 lk5 vbp lk4 vdd sg13_lv_pmos w=1.2u l=4u  ; segment 2 of 5
XM23 lk6 vbp lk5 vdd sg13_lv_pmos w=1.2u l=4u  ; segment 3 of 5
XM24 lk7 vbp lk6 vdd sg13_lv_pmos w=1.2u l=4u  ; segment 4 of 5
XM11 lksource vbp lk7 vdd sg13_lv_pmos w=1.2u l=4u  ; segment 5 of 5, 3.6 nA
XM12 lk1 vlk lksource lksource sg13_lv_pmos w=2.5u l=10u  ; IC 1.25 for the stack, near the density of the input pair
XM13 lk2 vlk lk1 lksource sg13_lv_pmos w=2.5u l=10u  ; replica segment 2
XM14 lk3 vlk lk2 lksource sg13_lv_pmos w=2.5u l=10u  ; replica segment 3
XM15 vss vlk lk3 lksource sg13_lv_pmos w=2.5u l=10u  ; replica segment 4
XM16 vlk vlk vss vss sg13_hv_nmos w=5u l=10u ng=5  ; IC 4e-4, takes the replica gate current, five units against six in each sink, thick oxide for pA
.ends telota_bias
