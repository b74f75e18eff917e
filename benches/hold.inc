* outputs held at vcm while the input nodes settle, released for the measurement
.param rhold = 1
Rholdp outp vcm {rhold}
Rholdn outn vcm {rhold}

* Newton from the settled state needs more than the default 100 iterations on the pA nodes
.options itl1=3000
.include seeds.inc

* Newton starts the stage-2 boost's gate nets at 0 V, where the boost loads are fully on,
* and from the held state it then failed at tt, so they start at the rail that holds
* them while rst is low
.nodeset v(xdut.xcore.x2_gxp)={vdd} v(xdut.xcore.x2_gxn)={vdd}
.nodeset v(xdut.xcore.x2_rstbp)={vdd} v(xdut.xcore.x2_rstbn)={vdd}
.nodeset v(xdut.xcore.x2_g5p)=0 v(xdut.xcore.x2_g5n)=0
