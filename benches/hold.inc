* outputs held at vcm while the input nodes settle, released for the measurement
.param rhold = 1
Rholdp outp vcm {rhold}
Rholdn outn vcm {rhold}

* Newton from the settled state needs more than the default 100 iterations on the pA nodes
.options itl1=3000
.include seeds.inc
