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

.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.xp)={vcm} v(xdut.xn)={vcm}
.include benches/nodeset.inc

.control
* The input nodes carry pA through gigaohm chains, which Newton and gmin stepping do
* not resolve, so every operating point of this deck comes from a 500 ms transient.
optran 0 0 0 5u 500m 0

* operating point, then 50 ms from it that must not move either input node by 2 mV,
* a few times what reltol resolves on the difference of two 0.45 V nodes
tran 100u 50m 0 1m
let vc = v(vcm)[0]
let shift_p = v(xdut.xp) - v(outn)
let shift_n = v(xdut.xn) - v(outp)
let isupply = -i(vdd)
let last = length(time) - 1
if abs(v(outp)[0] - vc) > 0.03 or abs(v(outn)[0] - vc) > 0.03
  echo "Error: outputs not within 30 mV of vcm"
end
if abs(shift_p[0]) > 0.15 or abs(shift_n[0]) > 0.15
  echo "Error: input-node shift over 150 mV"
end
if isupply[0] < 2e-6
  echo "Error: supply current under 2 uA"
end
let drift_p_mv = 1000 * abs(shift_p[last] - shift_p[0])
let drift_n_mv = 1000 * abs(shift_n[last] - shift_n[0])
print drift_p_mv drift_n_mv
if drift_p_mv > 2 or drift_n_mv > 2
  echo "Error: input nodes still move by more than 2 mV in 50 ms from the operating point"
end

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
