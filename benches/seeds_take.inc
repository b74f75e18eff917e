* written by python3 -m telota.seeds from cir/; do not edit
* each seed takes its node's value at index last, which the deck sets
let seed_xdut_xp = v(xdut.xp)[last]
alterparam seed_xdut_xp = $&seed_xdut_xp
let seed_xdut_xn = v(xdut.xn)[last]
alterparam seed_xdut_xn = $&seed_xdut_xn
let seed_xdut_vpr = v(xdut.vpr)[last]
alterparam seed_xdut_vpr = $&seed_xdut_vpr
let seed_xdut_vlk = v(xdut.vlk)[last]
alterparam seed_xdut_vlk = $&seed_xdut_vlk
let seed_xdut_xprp_n1 = v(xdut.xprp.n1)[last]
alterparam seed_xdut_xprp_n1 = $&seed_xdut_xprp_n1
let seed_xdut_xprp_x1_g = v(xdut.xprp.x1.g)[last]
alterparam seed_xdut_xprp_x1_g = $&seed_xdut_xprp_x1_g
let seed_xdut_xprp_x1_m = v(xdut.xprp.x1.m)[last]
alterparam seed_xdut_xprp_x1_m = $&seed_xdut_xprp_x1_m
let seed_xdut_xprp_x1_y = v(xdut.xprp.x1.y)[last]
alterparam seed_xdut_xprp_x1_y = $&seed_xdut_xprp_x1_y
let seed_xdut_xprp_x1_z = v(xdut.xprp.x1.z)[last]
alterparam seed_xdut_xprp_x1_z = $&seed_xdut_xprp_x1_z
let seed_xdut_xprp_n2 = v(xdut.xprp.n2)[last]
alterparam seed_xdut_xprp_n2 = $&seed_xdut_xprp_n2
let seed_xdut_xprp_x2_g = v(xdut.xprp.x2.g)[last]
alterparam seed_xdut_xprp_x2_g = $&seed_xdut_xprp_x2_g
let seed_xdut_xprp_x2_m = v(xdut.xprp.x2.m)[last]
alterparam seed_xdut_xprp_x2_m = $&seed_xdut_xprp_x2_m
let seed_xdut_xprp_x2_y = v(xdut.xprp.x2.y)[last]
alterparam seed_xdut_xprp_x2_y = $&seed_xdut_xprp_x2_y
let seed_xdut_xprp_x2_z = v(xdut.xprp.x2.z)[last]
alterparam seed_xdut_xprp_x2_z = $&seed_xdut_xprp_x2_z
let seed_xdut_xprp_n3 = v(xdut.xprp.n3)[last]
alterparam seed_xdut_xprp_n3 = $&seed_xdut_xprp_n3
let seed_xdut_xprp_x3_g = v(xdut.xprp.x3.g)[last]
alterparam seed_xdut_xprp_x3_g = $&seed_xdut_xprp_x3_g
let seed_xdut_xprp_x3_m = v(xdut.xprp.x3.m)[last]
alterparam seed_xdut_xprp_x3_m = $&seed_xdut_xprp_x3_m
let seed_xdut_xprp_x3_y = v(xdut.xprp.x3.y)[last]
alterparam seed_xdut_xprp_x3_y = $&seed_xdut_xprp_x3_y
let seed_xdut_xprp_x3_z = v(xdut.xprp.x3.z)[last]
alterparam seed_xdut_xprp_x3_z = $&seed_xdut_xprp_x3_z
let seed_xdut_xprp_n4 = v(xdut.xprp.n4)[last]
alterparam seed_xdut_xprp_n4 = $&seed_xdut_xprp_n4
let seed_xdut_xprp_x4_g = v(xdut.xprp.x4.g)[last]
alterparam seed_xdut_xprp_x4_g = $&seed_xdut_xprp_x4_g
let seed_xdut_xprp_x4_m = v(xdut.xprp.x4.m)[last]
alterparam seed_xdut_xprp_x4_m = $&seed_xdut_xprp_x4_m
let seed_xdut_xprp_x4_y = v(xdut.xprp.x4.y)[last]
alterparam seed_xdut_xprp_x4_y = $&seed_xdut_xprp_x4_y
let seed_xdut_xprp_x4_z = v(xdut.xprp.x4.z)[last]
alterparam seed_xdut_xprp_x4_z = $&seed_xdut_xprp_x4_z
let seed_xdut_xprp_n5 = v(xdut.xprp.n5)[last]
alterparam seed_xdut_xprp_n5 = $&seed_xdut_xprp_n5
let seed_xdut_xprp_x5_g = v(xdut.xprp.x5.g)[last]
alterparam seed_xdut_xprp_x5_g = $&seed_xdut_xprp_x5_g
let seed_xdut_xprp_x5_m = v(xdut.xprp.x5.m)[last]
alterparam seed_xdut_xprp_x5_m = $&seed_xdut_xprp_x5_m
let seed_xdut_xprp_x5_y = v(xdut.xprp.x5.y)[last]
alterparam seed_xdut_xprp_x5_y = $&seed_xdut_xprp_x5_y
let seed_xdut_xprp_x5_z = v(xdut.xprp.x5.z)[last]
alterparam seed_xdut_xprp_x5_z = $&seed_xdut_xprp_x5_z
let seed_xdut_xprp_n6 = v(xdut.xprp.n6)[last]
alterparam seed_xdut_xprp_n6 = $&seed_xdut_xprp_n6
let seed_xdut_xprp_x6_g = v(xdut.xprp.x6.g)[last]
alterparam seed_xdut_xprp_x6_g = $&seed_xdut_xprp_x6_g
let seed_xdut_xprp_x6_m = v(xdut.xprp.x6.m)[last]
alterparam seed_xdut_xprp_x6_m = $&seed_xdut_xprp_x6_m
let seed_xdut_xprp_x6_y = v(xdut.xprp.x6.y)[last]
alterparam seed_xdut_xprp_x6_y = $&seed_xdut_xprp_x6_y
let seed_xdut_xprp_x6_z = v(xdut.xprp.x6.z)[last]
alterparam seed_xdut_xprp_x6_z = $&seed_xdut_xprp_x6_z
let seed_xdut_xprp_n7 = v(xdut.xprp.n7)[last]
alterparam seed_xdut_xprp_n7 = $&seed_xdut_xprp_n7
let seed_xdut_xprp_x7_g = v(xdut.xprp.x7.g)[last]
alterparam seed_xdut_xprp_x7_g = $&seed_xdut_xprp_x7_g
let seed_xdut_xprp_x7_m = v(xdut.xprp.x7.m)[last]
alterparam seed_xdut_xprp_x7_m = $&seed_xdut_xprp_x7_m
let seed_xdut_xprp_x7_y = v(xdut.xprp.x7.y)[last]
alterparam seed_xdut_xprp_x7_y = $&seed_xdut_xprp_x7_y
let seed_xdut_xprp_x7_z = v(xdut.xprp.x7.z)[last]
alterparam seed_xdut_xprp_x7_z = $&seed_xdut_xprp_x7_z
let seed_xdut_xprp_n8 = v(xdut.xprp.n8)[last]
alterparam seed_xdut_xprp_n8 = $&seed_xdut_xprp_n8
let seed_xdut_xprp_x8_g = v(xdut.xprp.x8.g)[last]
alterparam seed_xdut_xprp_x8_g = $&seed_xdut_xprp_x8_g
let seed_xdut_xprp_x8_m = v(xdut.xprp.x8.m)[last]
alterparam seed_xdut_xprp_x8_m = $&seed_xdut_xprp_x8_m
let seed_xdut_xprp_x8_y = v(xdut.xprp.x8.y)[last]
alterparam seed_xdut_xprp_x8_y = $&seed_xdut_xprp_x8_y
let seed_xdut_xprp_x8_z = v(xdut.xprp.x8.z)[last]
alterparam seed_xdut_xprp_x8_z = $&seed_xdut_xprp_x8_z
let seed_xdut_xprp_n9 = v(xdut.xprp.n9)[last]
alterparam seed_xdut_xprp_n9 = $&seed_xdut_xprp_n9
let seed_xdut_xprp_x9_g = v(xdut.xprp.x9.g)[last]
alterparam seed_xdut_xprp_x9_g = $&seed_xdut_xprp_x9_g
let seed_xdut_xprp_x9_m = v(xdut.xprp.x9.m)[last]
alterparam seed_xdut_xprp_x9_m = $&seed_xdut_xprp_x9_m
let seed_xdut_xprp_x9_y = v(xdut.xprp.x9.y)[last]
alterparam seed_xdut_xprp_x9_y = $&seed_xdut_xprp_x9_y
let seed_xdut_xprp_x9_z = v(xdut.xprp.x9.z)[last]
alterparam seed_xdut_xprp_x9_z = $&seed_xdut_xprp_x9_z
let seed_xdut_xprp_n10 = v(xdut.xprp.n10)[last]
alterparam seed_xdut_xprp_n10 = $&seed_xdut_xprp_n10
let seed_xdut_xprp_x10_g = v(xdut.xprp.x10.g)[last]
alterparam seed_xdut_xprp_x10_g = $&seed_xdut_xprp_x10_g
let seed_xdut_xprp_x10_m = v(xdut.xprp.x10.m)[last]
alterparam seed_xdut_xprp_x10_m = $&seed_xdut_xprp_x10_m
let seed_xdut_xprp_x10_y = v(xdut.xprp.x10.y)[last]
alterparam seed_xdut_xprp_x10_y = $&seed_xdut_xprp_x10_y
let seed_xdut_xprp_x10_z = v(xdut.xprp.x10.z)[last]
alterparam seed_xdut_xprp_x10_z = $&seed_xdut_xprp_x10_z
let seed_xdut_xprp_n11 = v(xdut.xprp.n11)[last]
alterparam seed_xdut_xprp_n11 = $&seed_xdut_xprp_n11
let seed_xdut_xprp_x11_g = v(xdut.xprp.x11.g)[last]
alterparam seed_xdut_xprp_x11_g = $&seed_xdut_xprp_x11_g
let seed_xdut_xprp_x11_m = v(xdut.xprp.x11.m)[last]
alterparam seed_xdut_xprp_x11_m = $&seed_xdut_xprp_x11_m
let seed_xdut_xprp_x11_y = v(xdut.xprp.x11.y)[last]
alterparam seed_xdut_xprp_x11_y = $&seed_xdut_xprp_x11_y
let seed_xdut_xprp_x11_z = v(xdut.xprp.x11.z)[last]
alterparam seed_xdut_xprp_x11_z = $&seed_xdut_xprp_x11_z
let seed_xdut_xprp_x12_g = v(xdut.xprp.x12.g)[last]
alterparam seed_xdut_xprp_x12_g = $&seed_xdut_xprp_x12_g
let seed_xdut_xprp_x12_m = v(xdut.xprp.x12.m)[last]
alterparam seed_xdut_xprp_x12_m = $&seed_xdut_xprp_x12_m
let seed_xdut_xprp_x12_y = v(xdut.xprp.x12.y)[last]
alterparam seed_xdut_xprp_x12_y = $&seed_xdut_xprp_x12_y
let seed_xdut_xprp_x12_z = v(xdut.xprp.x12.z)[last]
alterparam seed_xdut_xprp_x12_z = $&seed_xdut_xprp_x12_z
let seed_xdut_xprp_reset = v(xdut.xprp.reset)[last]
alterparam seed_xdut_xprp_reset = $&seed_xdut_xprp_reset
let seed_xdut_xprn_n1 = v(xdut.xprn.n1)[last]
alterparam seed_xdut_xprn_n1 = $&seed_xdut_xprn_n1
let seed_xdut_xprn_x1_g = v(xdut.xprn.x1.g)[last]
alterparam seed_xdut_xprn_x1_g = $&seed_xdut_xprn_x1_g
let seed_xdut_xprn_x1_m = v(xdut.xprn.x1.m)[last]
alterparam seed_xdut_xprn_x1_m = $&seed_xdut_xprn_x1_m
let seed_xdut_xprn_x1_y = v(xdut.xprn.x1.y)[last]
alterparam seed_xdut_xprn_x1_y = $&seed_xdut_xprn_x1_y
let seed_xdut_xprn_x1_z = v(xdut.xprn.x1.z)[last]
alterparam seed_xdut_xprn_x1_z = $&seed_xdut_xprn_x1_z
let seed_xdut_xprn_n2 = v(xdut.xprn.n2)[last]
alterparam seed_xdut_xprn_n2 = $&seed_xdut_xprn_n2
let seed_xdut_xprn_x2_g = v(xdut.xprn.x2.g)[last]
alterparam seed_xdut_xprn_x2_g = $&seed_xdut_xprn_x2_g
let seed_xdut_xprn_x2_m = v(xdut.xprn.x2.m)[last]
alterparam seed_xdut_xprn_x2_m = $&seed_xdut_xprn_x2_m
let seed_xdut_xprn_x2_y = v(xdut.xprn.x2.y)[last]
alterparam seed_xdut_xprn_x2_y = $&seed_xdut_xprn_x2_y
let seed_xdut_xprn_x2_z = v(xdut.xprn.x2.z)[last]
alterparam seed_xdut_xprn_x2_z = $&seed_xdut_xprn_x2_z
let seed_xdut_xprn_n3 = v(xdut.xprn.n3)[last]
alterparam seed_xdut_xprn_n3 = $&seed_xdut_xprn_n3
let seed_xdut_xprn_x3_g = v(xdut.xprn.x3.g)[last]
alterparam seed_xdut_xprn_x3_g = $&seed_xdut_xprn_x3_g
let seed_xdut_xprn_x3_m = v(xdut.xprn.x3.m)[last]
alterparam seed_xdut_xprn_x3_m = $&seed_xdut_xprn_x3_m
let seed_xdut_xprn_x3_y = v(xdut.xprn.x3.y)[last]
alterparam seed_xdut_xprn_x3_y = $&seed_xdut_xprn_x3_y
let seed_xdut_xprn_x3_z = v(xdut.xprn.x3.z)[last]
alterparam seed_xdut_xprn_x3_z = $&seed_xdut_xprn_x3_z
let seed_xdut_xprn_n4 = v(xdut.xprn.n4)[last]
alterparam seed_xdut_xprn_n4 = $&seed_xdut_xprn_n4
let seed_xdut_xprn_x4_g = v(xdut.xprn.x4.g)[last]
alterparam seed_xdut_xprn_x4_g = $&seed_xdut_xprn_x4_g
let seed_xdut_xprn_x4_m = v(xdut.xprn.x4.m)[last]
alterparam seed_xdut_xprn_x4_m = $&seed_xdut_xprn_x4_m
let seed_xdut_xprn_x4_y = v(xdut.xprn.x4.y)[last]
alterparam seed_xdut_xprn_x4_y = $&seed_xdut_xprn_x4_y
let seed_xdut_xprn_x4_z = v(xdut.xprn.x4.z)[last]
alterparam seed_xdut_xprn_x4_z = $&seed_xdut_xprn_x4_z
let seed_xdut_xprn_n5 = v(xdut.xprn.n5)[last]
alterparam seed_xdut_xprn_n5 = $&seed_xdut_xprn_n5
let seed_xdut_xprn_x5_g = v(xdut.xprn.x5.g)[last]
alterparam seed_xdut_xprn_x5_g = $&seed_xdut_xprn_x5_g
let seed_xdut_xprn_x5_m = v(xdut.xprn.x5.m)[last]
alterparam seed_xdut_xprn_x5_m = $&seed_xdut_xprn_x5_m
let seed_xdut_xprn_x5_y = v(xdut.xprn.x5.y)[last]
alterparam seed_xdut_xprn_x5_y = $&seed_xdut_xprn_x5_y
let seed_xdut_xprn_x5_z = v(xdut.xprn.x5.z)[last]
alterparam seed_xdut_xprn_x5_z = $&seed_xdut_xprn_x5_z
let seed_xdut_xprn_n6 = v(xdut.xprn.n6)[last]
alterparam seed_xdut_xprn_n6 = $&seed_xdut_xprn_n6
let seed_xdut_xprn_x6_g = v(xdut.xprn.x6.g)[last]
alterparam seed_xdut_xprn_x6_g = $&seed_xdut_xprn_x6_g
let seed_xdut_xprn_x6_m = v(xdut.xprn.x6.m)[last]
alterparam seed_xdut_xprn_x6_m = $&seed_xdut_xprn_x6_m
let seed_xdut_xprn_x6_y = v(xdut.xprn.x6.y)[last]
alterparam seed_xdut_xprn_x6_y = $&seed_xdut_xprn_x6_y
let seed_xdut_xprn_x6_z = v(xdut.xprn.x6.z)[last]
alterparam seed_xdut_xprn_x6_z = $&seed_xdut_xprn_x6_z
let seed_xdut_xprn_n7 = v(xdut.xprn.n7)[last]
alterparam seed_xdut_xprn_n7 = $&seed_xdut_xprn_n7
let seed_xdut_xprn_x7_g = v(xdut.xprn.x7.g)[last]
alterparam seed_xdut_xprn_x7_g = $&seed_xdut_xprn_x7_g
let seed_xdut_xprn_x7_m = v(xdut.xprn.x7.m)[last]
alterparam seed_xdut_xprn_x7_m = $&seed_xdut_xprn_x7_m
let seed_xdut_xprn_x7_y = v(xdut.xprn.x7.y)[last]
alterparam seed_xdut_xprn_x7_y = $&seed_xdut_xprn_x7_y
let seed_xdut_xprn_x7_z = v(xdut.xprn.x7.z)[last]
alterparam seed_xdut_xprn_x7_z = $&seed_xdut_xprn_x7_z
let seed_xdut_xprn_n8 = v(xdut.xprn.n8)[last]
alterparam seed_xdut_xprn_n8 = $&seed_xdut_xprn_n8
let seed_xdut_xprn_x8_g = v(xdut.xprn.x8.g)[last]
alterparam seed_xdut_xprn_x8_g = $&seed_xdut_xprn_x8_g
let seed_xdut_xprn_x8_m = v(xdut.xprn.x8.m)[last]
alterparam seed_xdut_xprn_x8_m = $&seed_xdut_xprn_x8_m
let seed_xdut_xprn_x8_y = v(xdut.xprn.x8.y)[last]
alterparam seed_xdut_xprn_x8_y = $&seed_xdut_xprn_x8_y
let seed_xdut_xprn_x8_z = v(xdut.xprn.x8.z)[last]
alterparam seed_xdut_xprn_x8_z = $&seed_xdut_xprn_x8_z
let seed_xdut_xprn_n9 = v(xdut.xprn.n9)[last]
alterparam seed_xdut_xprn_n9 = $&seed_xdut_xprn_n9
let seed_xdut_xprn_x9_g = v(xdut.xprn.x9.g)[last]
alterparam seed_xdut_xprn_x9_g = $&seed_xdut_xprn_x9_g
let seed_xdut_xprn_x9_m = v(xdut.xprn.x9.m)[last]
alterparam seed_xdut_xprn_x9_m = $&seed_xdut_xprn_x9_m
let seed_xdut_xprn_x9_y = v(xdut.xprn.x9.y)[last]
alterparam seed_xdut_xprn_x9_y = $&seed_xdut_xprn_x9_y
let seed_xdut_xprn_x9_z = v(xdut.xprn.x9.z)[last]
alterparam seed_xdut_xprn_x9_z = $&seed_xdut_xprn_x9_z
let seed_xdut_xprn_n10 = v(xdut.xprn.n10)[last]
alterparam seed_xdut_xprn_n10 = $&seed_xdut_xprn_n10
let seed_xdut_xprn_x10_g = v(xdut.xprn.x10.g)[last]
alterparam seed_xdut_xprn_x10_g = $&seed_xdut_xprn_x10_g
let seed_xdut_xprn_x10_m = v(xdut.xprn.x10.m)[last]
alterparam seed_xdut_xprn_x10_m = $&seed_xdut_xprn_x10_m
let seed_xdut_xprn_x10_y = v(xdut.xprn.x10.y)[last]
alterparam seed_xdut_xprn_x10_y = $&seed_xdut_xprn_x10_y
let seed_xdut_xprn_x10_z = v(xdut.xprn.x10.z)[last]
alterparam seed_xdut_xprn_x10_z = $&seed_xdut_xprn_x10_z
let seed_xdut_xprn_n11 = v(xdut.xprn.n11)[last]
alterparam seed_xdut_xprn_n11 = $&seed_xdut_xprn_n11
let seed_xdut_xprn_x11_g = v(xdut.xprn.x11.g)[last]
alterparam seed_xdut_xprn_x11_g = $&seed_xdut_xprn_x11_g
let seed_xdut_xprn_x11_m = v(xdut.xprn.x11.m)[last]
alterparam seed_xdut_xprn_x11_m = $&seed_xdut_xprn_x11_m
let seed_xdut_xprn_x11_y = v(xdut.xprn.x11.y)[last]
alterparam seed_xdut_xprn_x11_y = $&seed_xdut_xprn_x11_y
let seed_xdut_xprn_x11_z = v(xdut.xprn.x11.z)[last]
alterparam seed_xdut_xprn_x11_z = $&seed_xdut_xprn_x11_z
let seed_xdut_xprn_x12_g = v(xdut.xprn.x12.g)[last]
alterparam seed_xdut_xprn_x12_g = $&seed_xdut_xprn_x12_g
let seed_xdut_xprn_x12_m = v(xdut.xprn.x12.m)[last]
alterparam seed_xdut_xprn_x12_m = $&seed_xdut_xprn_x12_m
let seed_xdut_xprn_x12_y = v(xdut.xprn.x12.y)[last]
alterparam seed_xdut_xprn_x12_y = $&seed_xdut_xprn_x12_y
let seed_xdut_xprn_x12_z = v(xdut.xprn.x12.z)[last]
alterparam seed_xdut_xprn_x12_z = $&seed_xdut_xprn_x12_z
let seed_xdut_xprn_reset = v(xdut.xprn.reset)[last]
alterparam seed_xdut_xprn_reset = $&seed_xdut_xprn_reset
let seed_xdut_xbias_refbottom = v(xdut.xbias.refbottom)[last]
alterparam seed_xdut_xbias_refbottom = $&seed_xdut_xbias_refbottom
let seed_xdut_xbias_mirrorbottom = v(xdut.xbias.mirrorbottom)[last]
alterparam seed_xdut_xbias_mirrorbottom = $&seed_xdut_xbias_mirrorbottom
let seed_xdut_xbias_zbottom = v(xdut.xbias.zbottom)[last]
alterparam seed_xdut_xbias_zbottom = $&seed_xdut_xbias_zbottom
let seed_xdut_xbias_pr1 = v(xdut.xbias.pr1)[last]
alterparam seed_xdut_xbias_pr1 = $&seed_xdut_xbias_pr1
let seed_xdut_xbias_pr2 = v(xdut.xbias.pr2)[last]
alterparam seed_xdut_xbias_pr2 = $&seed_xdut_xbias_pr2
let seed_xdut_xbias_pr3 = v(xdut.xbias.pr3)[last]
alterparam seed_xdut_xbias_pr3 = $&seed_xdut_xbias_pr3
let seed_xdut_xbias_pr4 = v(xdut.xbias.pr4)[last]
alterparam seed_xdut_xbias_pr4 = $&seed_xdut_xbias_pr4
let seed_xdut_xbias_prtop = v(xdut.xbias.prtop)[last]
alterparam seed_xdut_xbias_prtop = $&seed_xdut_xbias_prtop
let seed_xdut_xbias_lk4 = v(xdut.xbias.lk4)[last]
alterparam seed_xdut_xbias_lk4 = $&seed_xdut_xbias_lk4
let seed_xdut_xbias_lk5 = v(xdut.xbias.lk5)[last]
alterparam seed_xdut_xbias_lk5 = $&seed_xdut_xbias_lk5
let seed_xdut_xbias_lk6 = v(xdut.xbias.lk6)[last]
alterparam seed_xdut_xbias_lk6 = $&seed_xdut_xbias_lk6
let seed_xdut_xbias_lk7 = v(xdut.xbias.lk7)[last]
alterparam seed_xdut_xbias_lk7 = $&seed_xdut_xbias_lk7
let seed_xdut_xbias_lksource = v(xdut.xbias.lksource)[last]
alterparam seed_xdut_xbias_lksource = $&seed_xdut_xbias_lksource
let seed_xdut_xbias_lkgate = v(xdut.xbias.lkgate)[last]
alterparam seed_xdut_xbias_lkgate = $&seed_xdut_xbias_lkgate
let seed_xdut_xbias_lt1 = v(xdut.xbias.lt1)[last]
alterparam seed_xdut_xbias_lt1 = $&seed_xdut_xbias_lt1
let seed_xdut_xbias_lt2 = v(xdut.xbias.lt2)[last]
alterparam seed_xdut_xbias_lt2 = $&seed_xdut_xbias_lt2
let seed_xdut_xbias_lktail = v(xdut.xbias.lktail)[last]
alterparam seed_xdut_xbias_lktail = $&seed_xdut_xbias_lktail
let seed_xdut_xbias_lkref = v(xdut.xbias.lkref)[last]
alterparam seed_xdut_xbias_lkref = $&seed_xdut_xbias_lkref
let seed_outp = v(outp)[last]
alterparam seed_outp = $&seed_outp
let seed_outn = v(outn)[last]
alterparam seed_outn = $&seed_outn
