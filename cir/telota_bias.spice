.subckt telota_bias iref vbp vrz vpr vlk vcm vdd vss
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

* element sink line
XM7 pr1 vbp vdd vdd sg13_lv_pmos w=1u l=4u  ; 20u stack for a 1/32 copy
XM19 pr2 vbp pr1 vdd sg13_lv_pmos w=1u l=4u  ; segment 2 of 5
XM20 pr3 vbp pr2 vdd sg13_lv_pmos w=1u l=4u  ; segment 3 of 5
XM21 pr4 vbp pr3 vdd sg13_lv_pmos w=1u l=4u  ; segment 4 of 5
XM8 prtop vbp pr4 vdd sg13_lv_pmos w=1u l=4u  ; segment 5 of 5
XM9 prtop vpr vss vss sg13_lv_nmos w=2u l=80u ng=4  ; four element sinks
XM25 prtop vpr vpr prtop sg13_lv_pmos w=1u l=4u  ; level shift
XM26 vpr vpr vss vss sg13_lv_nmos w=0.5u l=80u  ; one element sink as a diode

* gate-current replica
XM10 lk4 vbp vdd vdd sg13_lv_pmos w=1u l=4u  ; 20u stack for a 1/28 copy
XM22 lk5 vbp lk4 vdd sg13_lv_pmos w=1u l=4u  ; segment 2 of 5
XM23 lk6 vbp lk5 vdd sg13_lv_pmos w=1u l=4u  ; segment 3 of 5
XM24 lk7 vbp lk6 vdd sg13_lv_pmos w=1u l=4u  ; segment 4 of 5
XM11 lksource vbp lk7 vdd sg13_lv_pmos w=1u l=4u  ; segment 5 of 5
XM12 zbottom lkgate lksource lksource sg13_lv_pmos w=1u l=20u  ; long replica
XM13 lksource lkgate lksource lksource sg13_lv_pmos w=2.8u l=1.5u  ; short replica
XM32 zbottom lkgate zbottom zbottom sg13_lv_pmos w=2.5u l=0.5u  ; drain-side replica
XM14 lkgate vss vlk vss sg13_lv_nmos w=1u l=20u  ; sense device

* loop holding the replica gate at vcm
XM27 lt1 vbp vdd vdd sg13_lv_pmos w=1u l=10u  ; tail, 30u stack
XM28 lt2 vbp lt1 vdd sg13_lv_pmos w=1u l=10u  ; segment 2 of 3
XM29 lktail vbp lt2 vdd sg13_lv_pmos w=1u l=10u  ; segment 3 of 3
XM15 vlk lkgate lktail lktail sg13_lv_pmos w=0.5u l=1u  ; input on the replica gate
XM16 lkref vcm lktail lktail sg13_lv_pmos w=0.5u l=1u  ; input on vcm
XM30 lkref lkref vss vss sg13_lv_nmos w=0.5u l=80u  ; mirror diode
XM31 vlk lkref vss vss sg13_lv_nmos w=0.5u l=80u  ; mirror output
XC1 lkgate vlk cap_cmim w=8u l=8u  ; miller capacitor
.ends telota_bias
