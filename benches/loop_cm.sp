telota common-mode loop gain, Tian probe at the ota outputs

.include cir/telota.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref 0 iref {iref}

* quiet sources through 1 kOhm, reset through 1 kOhm
Vsp sp 0 {vcm}
Vsn sn 0 {vcm}
Rsp sp inp 1k
Rsn sn inn 1k
Vrst rstd 0 0
Rrst rstd rst 1k

Xdut inp inn outp outn op on vcm iref rst vdd vss telota_loop

* tian probe, in phase
Vip outp op dc 0 ac 0.5
Vin outn on dc 0 ac 0.5
Iip 0 outp dc 0 ac 0
Iin 0 outn dc 0 ac 0

* next stage, 1 pF a side
XCLp outp vss cap_cmim w=25.77u l=25.77u
XCLn outn vss cap_cmim w=25.77u l=25.77u

.include benches/hold.inc

.control
.include benches/hold_release.inc

* voltage injection
alter Vip acmag=0.5
alter Vin acmag=0.5
alter Iip acmag=0
alter Iin acmag=0
ac dec 20 0.01 100meg
let va = v(outp) + v(outn)
let ib = i(vip) + i(vin)
set vrun = {$curplot}

* current injection
alter Vip acmag=0
alter Vin acmag=0
alter Iip acmag=0.5
alter Iin acmag=0.5
ac dec 20 0.01 100meg
let vcur = v(outp) + v(outn)
let icur = i(vip) + i(vin)
wrdata loop_cm_vrun.dat {$vrun}.va {$vrun}.ib
wrdata loop_cm_irun.dat vcur icur
.endc

.end
