* written by python3 -m telota.seeds from cir/; do not edit
.param seed_xdut_xp = {vcm}
.nodeset v(xdut.xp) = {seed_xdut_xp}
.param seed_xdut_xn = {vcm}
.nodeset v(xdut.xn) = {seed_xdut_xn}
.param seed_xdut_vpr = 0.12
.nodeset v(xdut.vpr) = {seed_xdut_vpr}
.param seed_xdut_vlk = 0.09
.nodeset v(xdut.vlk) = {seed_xdut_vlk}
.param seed_xdut_xprp_n1 = {vcm}
.nodeset v(xdut.xprp.n1) = {seed_xdut_xprp_n1}
.param seed_xdut_xprp_x1_g = 0.33
.nodeset v(xdut.xprp.x1.g) = {seed_xdut_xprp_x1_g}
.param seed_xdut_xprp_x1_m = {vcm}
.nodeset v(xdut.xprp.x1.m) = {seed_xdut_xprp_x1_m}
.param seed_xdut_xprp_x1_y = 0.69
.nodeset v(xdut.xprp.x1.y) = {seed_xdut_xprp_x1_y}
.param seed_xdut_xprp_x1_z = 0.51
.nodeset v(xdut.xprp.x1.z) = {seed_xdut_xprp_x1_z}
.param seed_xdut_xprp_n2 = {vcm}
.nodeset v(xdut.xprp.n2) = {seed_xdut_xprp_n2}
.param seed_xdut_xprp_x2_g = 0.33
.nodeset v(xdut.xprp.x2.g) = {seed_xdut_xprp_x2_g}
.param seed_xdut_xprp_x2_m = {vcm}
.nodeset v(xdut.xprp.x2.m) = {seed_xdut_xprp_x2_m}
.param seed_xdut_xprp_x2_y = 0.69
.nodeset v(xdut.xprp.x2.y) = {seed_xdut_xprp_x2_y}
.param seed_xdut_xprp_x2_z = 0.51
.nodeset v(xdut.xprp.x2.z) = {seed_xdut_xprp_x2_z}
.param seed_xdut_xprp_n3 = {vcm}
.nodeset v(xdut.xprp.n3) = {seed_xdut_xprp_n3}
.param seed_xdut_xprp_x3_g = 0.33
.nodeset v(xdut.xprp.x3.g) = {seed_xdut_xprp_x3_g}
.param seed_xdut_xprp_x3_m = {vcm}
.nodeset v(xdut.xprp.x3.m) = {seed_xdut_xprp_x3_m}
.param seed_xdut_xprp_x3_y = 0.69
.nodeset v(xdut.xprp.x3.y) = {seed_xdut_xprp_x3_y}
.param seed_xdut_xprp_x3_z = 0.51
.nodeset v(xdut.xprp.x3.z) = {seed_xdut_xprp_x3_z}
.param seed_xdut_xprp_n4 = {vcm}
.nodeset v(xdut.xprp.n4) = {seed_xdut_xprp_n4}
.param seed_xdut_xprp_x4_g = 0.33
.nodeset v(xdut.xprp.x4.g) = {seed_xdut_xprp_x4_g}
.param seed_xdut_xprp_x4_m = {vcm}
.nodeset v(xdut.xprp.x4.m) = {seed_xdut_xprp_x4_m}
.param seed_xdut_xprp_x4_y = 0.69
.nodeset v(xdut.xprp.x4.y) = {seed_xdut_xprp_x4_y}
.param seed_xdut_xprp_x4_z = 0.51
.nodeset v(xdut.xprp.x4.z) = {seed_xdut_xprp_x4_z}
.param seed_xdut_xprp_n5 = {vcm}
.nodeset v(xdut.xprp.n5) = {seed_xdut_xprp_n5}
.param seed_xdut_xprp_x5_g = 0.33
.nodeset v(xdut.xprp.x5.g) = {seed_xdut_xprp_x5_g}
.param seed_xdut_xprp_x5_m = {vcm}
.nodeset v(xdut.xprp.x5.m) = {seed_xdut_xprp_x5_m}
.param seed_xdut_xprp_x5_y = 0.69
.nodeset v(xdut.xprp.x5.y) = {seed_xdut_xprp_x5_y}
.param seed_xdut_xprp_x5_z = 0.51
.nodeset v(xdut.xprp.x5.z) = {seed_xdut_xprp_x5_z}
.param seed_xdut_xprp_n6 = {vcm}
.nodeset v(xdut.xprp.n6) = {seed_xdut_xprp_n6}
.param seed_xdut_xprp_x6_g = 0.33
.nodeset v(xdut.xprp.x6.g) = {seed_xdut_xprp_x6_g}
.param seed_xdut_xprp_x6_m = {vcm}
.nodeset v(xdut.xprp.x6.m) = {seed_xdut_xprp_x6_m}
.param seed_xdut_xprp_x6_y = 0.69
.nodeset v(xdut.xprp.x6.y) = {seed_xdut_xprp_x6_y}
.param seed_xdut_xprp_x6_z = 0.51
.nodeset v(xdut.xprp.x6.z) = {seed_xdut_xprp_x6_z}
.param seed_xdut_xprp_n7 = {vcm}
.nodeset v(xdut.xprp.n7) = {seed_xdut_xprp_n7}
.param seed_xdut_xprp_x7_g = 0.33
.nodeset v(xdut.xprp.x7.g) = {seed_xdut_xprp_x7_g}
.param seed_xdut_xprp_x7_m = {vcm}
.nodeset v(xdut.xprp.x7.m) = {seed_xdut_xprp_x7_m}
.param seed_xdut_xprp_x7_y = 0.69
.nodeset v(xdut.xprp.x7.y) = {seed_xdut_xprp_x7_y}
.param seed_xdut_xprp_x7_z = 0.51
.nodeset v(xdut.xprp.x7.z) = {seed_xdut_xprp_x7_z}
.param seed_xdut_xprp_n8 = {vcm}
.nodeset v(xdut.xprp.n8) = {seed_xdut_xprp_n8}
.param seed_xdut_xprp_x8_g = 0.33
.nodeset v(xdut.xprp.x8.g) = {seed_xdut_xprp_x8_g}
.param seed_xdut_xprp_x8_m = {vcm}
.nodeset v(xdut.xprp.x8.m) = {seed_xdut_xprp_x8_m}
.param seed_xdut_xprp_x8_y = 0.69
.nodeset v(xdut.xprp.x8.y) = {seed_xdut_xprp_x8_y}
.param seed_xdut_xprp_x8_z = 0.51
.nodeset v(xdut.xprp.x8.z) = {seed_xdut_xprp_x8_z}
.param seed_xdut_xprp_n9 = {vcm}
.nodeset v(xdut.xprp.n9) = {seed_xdut_xprp_n9}
.param seed_xdut_xprp_x9_g = 0.33
.nodeset v(xdut.xprp.x9.g) = {seed_xdut_xprp_x9_g}
.param seed_xdut_xprp_x9_m = {vcm}
.nodeset v(xdut.xprp.x9.m) = {seed_xdut_xprp_x9_m}
.param seed_xdut_xprp_x9_y = 0.69
.nodeset v(xdut.xprp.x9.y) = {seed_xdut_xprp_x9_y}
.param seed_xdut_xprp_x9_z = 0.51
.nodeset v(xdut.xprp.x9.z) = {seed_xdut_xprp_x9_z}
.param seed_xdut_xprp_n10 = {vcm}
.nodeset v(xdut.xprp.n10) = {seed_xdut_xprp_n10}
.param seed_xdut_xprp_x10_g = 0.33
.nodeset v(xdut.xprp.x10.g) = {seed_xdut_xprp_x10_g}
.param seed_xdut_xprp_x10_m = {vcm}
.nodeset v(xdut.xprp.x10.m) = {seed_xdut_xprp_x10_m}
.param seed_xdut_xprp_x10_y = 0.69
.nodeset v(xdut.xprp.x10.y) = {seed_xdut_xprp_x10_y}
.param seed_xdut_xprp_x10_z = 0.51
.nodeset v(xdut.xprp.x10.z) = {seed_xdut_xprp_x10_z}
.param seed_xdut_xprp_n11 = {vcm}
.nodeset v(xdut.xprp.n11) = {seed_xdut_xprp_n11}
.param seed_xdut_xprp_x11_g = 0.33
.nodeset v(xdut.xprp.x11.g) = {seed_xdut_xprp_x11_g}
.param seed_xdut_xprp_x11_m = {vcm}
.nodeset v(xdut.xprp.x11.m) = {seed_xdut_xprp_x11_m}
.param seed_xdut_xprp_x11_y = 0.69
.nodeset v(xdut.xprp.x11.y) = {seed_xdut_xprp_x11_y}
.param seed_xdut_xprp_x11_z = 0.51
.nodeset v(xdut.xprp.x11.z) = {seed_xdut_xprp_x11_z}
.param seed_xdut_xprp_x12_g = 0.33
.nodeset v(xdut.xprp.x12.g) = {seed_xdut_xprp_x12_g}
.param seed_xdut_xprp_x12_m = {vcm}
.nodeset v(xdut.xprp.x12.m) = {seed_xdut_xprp_x12_m}
.param seed_xdut_xprp_x12_y = 0.69
.nodeset v(xdut.xprp.x12.y) = {seed_xdut_xprp_x12_y}
.param seed_xdut_xprp_x12_z = 0.51
.nodeset v(xdut.xprp.x12.z) = {seed_xdut_xprp_x12_z}
.param seed_xdut_xprp_reset = {vcm}
.nodeset v(xdut.xprp.reset) = {seed_xdut_xprp_reset}
.param seed_xdut_xprn_n1 = {vcm}
.nodeset v(xdut.xprn.n1) = {seed_xdut_xprn_n1}
.param seed_xdut_xprn_x1_g = 0.33
.nodeset v(xdut.xprn.x1.g) = {seed_xdut_xprn_x1_g}
.param seed_xdut_xprn_x1_m = {vcm}
.nodeset v(xdut.xprn.x1.m) = {seed_xdut_xprn_x1_m}
.param seed_xdut_xprn_x1_y = 0.69
.nodeset v(xdut.xprn.x1.y) = {seed_xdut_xprn_x1_y}
.param seed_xdut_xprn_x1_z = 0.51
.nodeset v(xdut.xprn.x1.z) = {seed_xdut_xprn_x1_z}
.param seed_xdut_xprn_n2 = {vcm}
.nodeset v(xdut.xprn.n2) = {seed_xdut_xprn_n2}
.param seed_xdut_xprn_x2_g = 0.33
.nodeset v(xdut.xprn.x2.g) = {seed_xdut_xprn_x2_g}
.param seed_xdut_xprn_x2_m = {vcm}
.nodeset v(xdut.xprn.x2.m) = {seed_xdut_xprn_x2_m}
.param seed_xdut_xprn_x2_y = 0.69
.nodeset v(xdut.xprn.x2.y) = {seed_xdut_xprn_x2_y}
.param seed_xdut_xprn_x2_z = 0.51
.nodeset v(xdut.xprn.x2.z) = {seed_xdut_xprn_x2_z}
.param seed_xdut_xprn_n3 = {vcm}
.nodeset v(xdut.xprn.n3) = {seed_xdut_xprn_n3}
.param seed_xdut_xprn_x3_g = 0.33
.nodeset v(xdut.xprn.x3.g) = {seed_xdut_xprn_x3_g}
.param seed_xdut_xprn_x3_m = {vcm}
.nodeset v(xdut.xprn.x3.m) = {seed_xdut_xprn_x3_m}
.param seed_xdut_xprn_x3_y = 0.69
.nodeset v(xdut.xprn.x3.y) = {seed_xdut_xprn_x3_y}
.param seed_xdut_xprn_x3_z = 0.51
.nodeset v(xdut.xprn.x3.z) = {seed_xdut_xprn_x3_z}
.param seed_xdut_xprn_n4 = {vcm}
.nodeset v(xdut.xprn.n4) = {seed_xdut_xprn_n4}
.param seed_xdut_xprn_x4_g = 0.33
.nodeset v(xdut.xprn.x4.g) = {seed_xdut_xprn_x4_g}
.param seed_xdut_xprn_x4_m = {vcm}
.nodeset v(xdut.xprn.x4.m) = {seed_xdut_xprn_x4_m}
.param seed_xdut_xprn_x4_y = 0.69
.nodeset v(xdut.xprn.x4.y) = {seed_xdut_xprn_x4_y}
.param seed_xdut_xprn_x4_z = 0.51
.nodeset v(xdut.xprn.x4.z) = {seed_xdut_xprn_x4_z}
.param seed_xdut_xprn_n5 = {vcm}
.nodeset v(xdut.xprn.n5) = {seed_xdut_xprn_n5}
.param seed_xdut_xprn_x5_g = 0.33
.nodeset v(xdut.xprn.x5.g) = {seed_xdut_xprn_x5_g}
.param seed_xdut_xprn_x5_m = {vcm}
.nodeset v(xdut.xprn.x5.m) = {seed_xdut_xprn_x5_m}
.param seed_xdut_xprn_x5_y = 0.69
.nodeset v(xdut.xprn.x5.y) = {seed_xdut_xprn_x5_y}
.param seed_xdut_xprn_x5_z = 0.51
.nodeset v(xdut.xprn.x5.z) = {seed_xdut_xprn_x5_z}
.param seed_xdut_xprn_n6 = {vcm}
.nodeset v(xdut.xprn.n6) = {seed_xdut_xprn_n6}
.param seed_xdut_xprn_x6_g = 0.33
.nodeset v(xdut.xprn.x6.g) = {seed_xdut_xprn_x6_g}
.param seed_xdut_xprn_x6_m = {vcm}
.nodeset v(xdut.xprn.x6.m) = {seed_xdut_xprn_x6_m}
.param seed_xdut_xprn_x6_y = 0.69
.nodeset v(xdut.xprn.x6.y) = {seed_xdut_xprn_x6_y}
.param seed_xdut_xprn_x6_z = 0.51
.nodeset v(xdut.xprn.x6.z) = {seed_xdut_xprn_x6_z}
.param seed_xdut_xprn_n7 = {vcm}
.nodeset v(xdut.xprn.n7) = {seed_xdut_xprn_n7}
.param seed_xdut_xprn_x7_g = 0.33
.nodeset v(xdut.xprn.x7.g) = {seed_xdut_xprn_x7_g}
.param seed_xdut_xprn_x7_m = {vcm}
.nodeset v(xdut.xprn.x7.m) = {seed_xdut_xprn_x7_m}
.param seed_xdut_xprn_x7_y = 0.69
.nodeset v(xdut.xprn.x7.y) = {seed_xdut_xprn_x7_y}
.param seed_xdut_xprn_x7_z = 0.51
.nodeset v(xdut.xprn.x7.z) = {seed_xdut_xprn_x7_z}
.param seed_xdut_xprn_n8 = {vcm}
.nodeset v(xdut.xprn.n8) = {seed_xdut_xprn_n8}
.param seed_xdut_xprn_x8_g = 0.33
.nodeset v(xdut.xprn.x8.g) = {seed_xdut_xprn_x8_g}
.param seed_xdut_xprn_x8_m = {vcm}
.nodeset v(xdut.xprn.x8.m) = {seed_xdut_xprn_x8_m}
.param seed_xdut_xprn_x8_y = 0.69
.nodeset v(xdut.xprn.x8.y) = {seed_xdut_xprn_x8_y}
.param seed_xdut_xprn_x8_z = 0.51
.nodeset v(xdut.xprn.x8.z) = {seed_xdut_xprn_x8_z}
.param seed_xdut_xprn_n9 = {vcm}
.nodeset v(xdut.xprn.n9) = {seed_xdut_xprn_n9}
.param seed_xdut_xprn_x9_g = 0.33
.nodeset v(xdut.xprn.x9.g) = {seed_xdut_xprn_x9_g}
.param seed_xdut_xprn_x9_m = {vcm}
.nodeset v(xdut.xprn.x9.m) = {seed_xdut_xprn_x9_m}
.param seed_xdut_xprn_x9_y = 0.69
.nodeset v(xdut.xprn.x9.y) = {seed_xdut_xprn_x9_y}
.param seed_xdut_xprn_x9_z = 0.51
.nodeset v(xdut.xprn.x9.z) = {seed_xdut_xprn_x9_z}
.param seed_xdut_xprn_n10 = {vcm}
.nodeset v(xdut.xprn.n10) = {seed_xdut_xprn_n10}
.param seed_xdut_xprn_x10_g = 0.33
.nodeset v(xdut.xprn.x10.g) = {seed_xdut_xprn_x10_g}
.param seed_xdut_xprn_x10_m = {vcm}
.nodeset v(xdut.xprn.x10.m) = {seed_xdut_xprn_x10_m}
.param seed_xdut_xprn_x10_y = 0.69
.nodeset v(xdut.xprn.x10.y) = {seed_xdut_xprn_x10_y}
.param seed_xdut_xprn_x10_z = 0.51
.nodeset v(xdut.xprn.x10.z) = {seed_xdut_xprn_x10_z}
.param seed_xdut_xprn_n11 = {vcm}
.nodeset v(xdut.xprn.n11) = {seed_xdut_xprn_n11}
.param seed_xdut_xprn_x11_g = 0.33
.nodeset v(xdut.xprn.x11.g) = {seed_xdut_xprn_x11_g}
.param seed_xdut_xprn_x11_m = {vcm}
.nodeset v(xdut.xprn.x11.m) = {seed_xdut_xprn_x11_m}
.param seed_xdut_xprn_x11_y = 0.69
.nodeset v(xdut.xprn.x11.y) = {seed_xdut_xprn_x11_y}
.param seed_xdut_xprn_x11_z = 0.51
.nodeset v(xdut.xprn.x11.z) = {seed_xdut_xprn_x11_z}
.param seed_xdut_xprn_x12_g = 0.33
.nodeset v(xdut.xprn.x12.g) = {seed_xdut_xprn_x12_g}
.param seed_xdut_xprn_x12_m = {vcm}
.nodeset v(xdut.xprn.x12.m) = {seed_xdut_xprn_x12_m}
.param seed_xdut_xprn_x12_y = 0.69
.nodeset v(xdut.xprn.x12.y) = {seed_xdut_xprn_x12_y}
.param seed_xdut_xprn_x12_z = 0.51
.nodeset v(xdut.xprn.x12.z) = {seed_xdut_xprn_x12_z}
.param seed_xdut_xprn_reset = {vcm}
.nodeset v(xdut.xprn.reset) = {seed_xdut_xprn_reset}
.param seed_xdut_xbias_refbottom = 0.2
.nodeset v(xdut.xbias.refbottom) = {seed_xdut_xbias_refbottom}
.param seed_xdut_xbias_mirrorbottom = 0.2
.nodeset v(xdut.xbias.mirrorbottom) = {seed_xdut_xbias_mirrorbottom}
.param seed_xdut_xbias_zbottom = 0.3
.nodeset v(xdut.xbias.zbottom) = {seed_xdut_xbias_zbottom}
.param seed_xdut_xbias_pr1 = {vdd}
.nodeset v(xdut.xbias.pr1) = {seed_xdut_xbias_pr1}
.param seed_xdut_xbias_pr2 = {vdd}
.nodeset v(xdut.xbias.pr2) = {seed_xdut_xbias_pr2}
.param seed_xdut_xbias_pr3 = {vdd}
.nodeset v(xdut.xbias.pr3) = {seed_xdut_xbias_pr3}
.param seed_xdut_xbias_pr4 = {vdd}
.nodeset v(xdut.xbias.pr4) = {seed_xdut_xbias_pr4}
.param seed_xdut_xbias_prtop = 0.34
.nodeset v(xdut.xbias.prtop) = {seed_xdut_xbias_prtop}
.param seed_xdut_xbias_lk4 = {vdd}
.nodeset v(xdut.xbias.lk4) = {seed_xdut_xbias_lk4}
.param seed_xdut_xbias_lk5 = {vdd}
.nodeset v(xdut.xbias.lk5) = {seed_xdut_xbias_lk5}
.param seed_xdut_xbias_lk6 = {vdd}
.nodeset v(xdut.xbias.lk6) = {seed_xdut_xbias_lk6}
.param seed_xdut_xbias_lk7 = {vdd}
.nodeset v(xdut.xbias.lk7) = {seed_xdut_xbias_lk7}
.param seed_xdut_xbias_lksource = 0.77
.nodeset v(xdut.xbias.lksource) = {seed_xdut_xbias_lksource}
.param seed_xdut_xbias_lkgate = {vcm}
.nodeset v(xdut.xbias.lkgate) = {seed_xdut_xbias_lkgate}
.param seed_xdut_xbias_lt1 = {vdd}
.nodeset v(xdut.xbias.lt1) = {seed_xdut_xbias_lt1}
.param seed_xdut_xbias_lt2 = {vdd}
.nodeset v(xdut.xbias.lt2) = {seed_xdut_xbias_lt2}
.param seed_xdut_xbias_lktail = 0.67
.nodeset v(xdut.xbias.lktail) = {seed_xdut_xbias_lktail}
.param seed_xdut_xbias_lkref = 0.14
.nodeset v(xdut.xbias.lkref) = {seed_xdut_xbias_lkref}
.param seed_outp = {vcm}
.nodeset v(outp) = {seed_outp}
.param seed_outn = {vcm}
.nodeset v(outn) = {seed_outn}
