telota closed-loop band and input-node shift

.include cir/telota.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref 0 iref {iref}

* sources through 1 kOhm, reset low through 1 kOhm
Vsp sp 0 dc {vcm} ac 0.5
Vsn sn 0 dc {vcm} ac 0.5 180
Rsp sp inp 1k
Rsn sn inn 1k
Vrst rstd 0 0
Rrst rstd rst 1k

Xdut inp inn outp outn outp outn vcm iref rst vdd vss telota_loop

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
let shift_mv = 1000 * shift_p[0]
* the extracted core names the stage-1 tail node x1_tail (x1.tail on the schematic core)
let tail_vds_mv = 1000 * (v(vdd)[0] - v(xdut.xcore.x1_tail)[0])
* current each chain carries away from its input node
let res_p_pa = -1e12 * @n.xdut.xprp.x1.xm1.nsg13_lv_pmos[ids]
let res_n_pa = -1e12 * @n.xdut.xprn.x1.xm1.nsg13_lv_pmos[ids]
print tail_vds_mv res_p_pa res_n_pa
let outp_v = v(outp)[0]
let outn_v = v(outn)[0]
print shift_mv outp_v outn_v

* band
ac dec 40 1 10meg
let gdb = db(v(outp) - v(outn))
meas ac gain_1k_db find gdb at=1k
let lim = gain_1k_db - 3
meas ac f_low_hz when gdb=lim rise=1
meas ac f_high_hz when gdb=lim fall=last

* gain curve for the datasheet
wrdata closed_gain.dat gdb
.endc

.end
