* telota: capacitive-feedback amplifier, gain Cin / Cf = 10
.include telota_bias.spice
.include telota_core.spice
.include telota_pr.spice

* the ota outputs (op, on) are ports apart from the outputs (outp, outn), so that a bench can break both loops there
.subckt telota_loop inp inn outp outn op on vcm iref rst vdd vss

* input capacitors, ten 200 fF units a side, bottom plate on the input
XCip1 xp inp cap_cmim w=11.5u l=11.5u
XCip2 xp inp cap_cmim w=11.5u l=11.5u
XCip3 xp inp cap_cmim w=11.5u l=11.5u
XCip4 xp inp cap_cmim w=11.5u l=11.5u
XCip5 xp inp cap_cmim w=11.5u l=11.5u
XCip6 xp inp cap_cmim w=11.5u l=11.5u
XCip7 xp inp cap_cmim w=11.5u l=11.5u
XCip8 xp inp cap_cmim w=11.5u l=11.5u
XCip9 xp inp cap_cmim w=11.5u l=11.5u
XCip10 xp inp cap_cmim w=11.5u l=11.5u
XCin1 xn inn cap_cmim w=11.5u l=11.5u
XCin2 xn inn cap_cmim w=11.5u l=11.5u
XCin3 xn inn cap_cmim w=11.5u l=11.5u
XCin4 xn inn cap_cmim w=11.5u l=11.5u
XCin5 xn inn cap_cmim w=11.5u l=11.5u
XCin6 xn inn cap_cmim w=11.5u l=11.5u
XCin7 xn inn cap_cmim w=11.5u l=11.5u
XCin8 xn inn cap_cmim w=11.5u l=11.5u
XCin9 xn inn cap_cmim w=11.5u l=11.5u
XCin10 xn inn cap_cmim w=11.5u l=11.5u

* feedback capacitors, one unit, bottom plate on the output
XCfp xp outn cap_cmim w=11.5u l=11.5u
XCfn xn outp cap_cmim w=11.5u l=11.5u

* dc feedback and reset
XPRp xp outn rst vpr vsource vdd vss telota_pr
XPRn xn outp rst vpr vsource vdd vss telota_pr

* ota, sensing the outputs, and bias
Xcore xp xn op on outp outn vcm vbp vrz rst vdd vss telota_core
Xbias iref vbp vrz vpr vsource vdd vss telota_bias

* estimated wire loads
XWxp xp vss cparasitic c=15f
XWxn xn vss cparasitic c=15f
XWop outp vss cparasitic c=30f
XWon outn vss cparasitic c=30f

.ends telota_loop

.subckt telota inp inn outp outn vcm iref rst vdd vss
Xloop inp inn outp outn outp outn vcm iref rst vdd vss telota_loop
.ends telota
