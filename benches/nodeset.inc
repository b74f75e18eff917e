* initial guess for the pseudo-resistor chains of a telota_loop instance named xdut
* Their pA nodes defeat gmin and source stepping, and the transient fallback leaves them unsettled.
.nodeset v(xdut.xprp.n1)={vcm}
+ v(xdut.xprp.n2)={vcm}
+ v(xdut.xprp.n3)={vcm}
+ v(xdut.xprp.n4)={vcm}
+ v(xdut.xprp.n5)={vcm}
+ v(xdut.xprp.n6)={vcm}
+ v(xdut.xprp.n7)={vcm}
+ v(xdut.xprp.n8)={vcm}
+ v(xdut.xprp.n9)={vcm}
+ v(xdut.xprp.n10)={vcm}
+ v(xdut.xprp.n11)={vcm}
+ v(xdut.xprp.x1.m)={vcm}
+ v(xdut.xprp.x2.m)={vcm}
+ v(xdut.xprp.x3.m)={vcm}
+ v(xdut.xprp.x4.m)={vcm}
+ v(xdut.xprp.x5.m)={vcm}
+ v(xdut.xprp.x6.m)={vcm}
+ v(xdut.xprp.x7.m)={vcm}
+ v(xdut.xprp.x8.m)={vcm}
+ v(xdut.xprp.x9.m)={vcm}
+ v(xdut.xprp.x10.m)={vcm}
+ v(xdut.xprp.x11.m)={vcm}
+ v(xdut.xprp.x12.m)={vcm}
.nodeset v(xdut.xprn.n1)={vcm}
+ v(xdut.xprn.n2)={vcm}
+ v(xdut.xprn.n3)={vcm}
+ v(xdut.xprn.n4)={vcm}
+ v(xdut.xprn.n5)={vcm}
+ v(xdut.xprn.n6)={vcm}
+ v(xdut.xprn.n7)={vcm}
+ v(xdut.xprn.n8)={vcm}
+ v(xdut.xprn.n9)={vcm}
+ v(xdut.xprn.n10)={vcm}
+ v(xdut.xprn.n11)={vcm}
+ v(xdut.xprn.x1.m)={vcm}
+ v(xdut.xprn.x2.m)={vcm}
+ v(xdut.xprn.x3.m)={vcm}
+ v(xdut.xprn.x4.m)={vcm}
+ v(xdut.xprn.x5.m)={vcm}
+ v(xdut.xprn.x6.m)={vcm}
+ v(xdut.xprn.x7.m)={vcm}
+ v(xdut.xprn.x8.m)={vcm}
+ v(xdut.xprn.x9.m)={vcm}
+ v(xdut.xprn.x10.m)={vcm}
+ v(xdut.xprn.x11.m)={vcm}
+ v(xdut.xprn.x12.m)={vcm}
