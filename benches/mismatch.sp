telota output common mode and offset of one mismatch sample, settled after reset

.include cir/telota.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref 0 iref {iref}

* quiet sources through 1 kOhm, reset released at 50 us through 1 kOhm
Vsp sp 0 {vcm}
Vsn sn 0 {vcm}
Rsp sp inp 1k
Rsn sn inn 1k
Vrst rstd 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
Rrst rstd rst 1k

Xdut inp inn outp outn outp outn vcm iref rst vdd vss telota_loop

* next stage, 1 pF a side
XCLp outp vss cap_cmim w=25.77u l=25.77u
XCLn outn vss cap_cmim w=25.77u l=25.77u

.nodeset v(outp)={vcm} v(outn)={vcm}

* The default reltol lets a 0.45 V node wander by 0.45 mV, so the 0.1 mV drift check
* needs a tighter one. It is set here alone because the operating points of the other
* benches do not converge with it.
.options reltol=1e-4

* The input nodes settle in common mode with R (Cin + Cf + Cp), some 40 ms, so the
* record runs 600 ms and its last 50 ms must hold still to 0.1 mV. The step is held
* to 50 us because with 200 us steps the chains' drops jitter by about 0.15 mV peak to
* peak around their settled value, which the drift check reads as drift.
.control
save all @n.xdut.xprp.x1.xm1.nsg13_lv_pmos[ids] @n.xdut.xprn.x1.xm1.nsg13_lv_pmos[ids]
tran 10u 600m 0 50u
let vc = v(vcm)
let vocm = (v(outp) + v(outn)) / 2
let vdiff = v(outp) - v(outn)
meas tran cm_end find vocm at=600m
meas tran cm_before find vocm at=550m
meas tran diff_end find vdiff at=600m
meas tran diff_before find vdiff at=550m
let drift_cm_mv = 1000 * abs(cm_end - cm_before)
let drift_diff_mv = 1000 * abs(diff_end - diff_before)
if drift_cm_mv > 0.1 or drift_diff_mv > 0.1
  echo "Error: outputs still drift by more than 0.1 mV over the last 50 ms"
end
let isupply = -i(vdd)
meas tran idd_avg avg isupply from=550m to=600m
if idd_avg < 2e-6
  echo "Error: supply current under 2 uA"
end
let outn_end = v(outn)[length(time) - 1]
let outp_end = v(outp)[length(time) - 1]
let shift_p_mv = 1000 * (v(xdut.xp)[length(time) - 1] - outn_end)
let shift_n_mv = 1000 * (v(xdut.xn)[length(time) - 1] - outp_end)
let cm_err_mv = 1000 * abs(cm_end - vc[0])
let vos_mv = 1000 * abs(diff_end)

* current each chain carries away from its input node, the whole gate current of its side
let chain_p = @n.xdut.xprp.x1.xm1.nsg13_lv_pmos[ids]
let chain_n = @n.xdut.xprn.x1.xm1.nsg13_lv_pmos[ids]
let i_chain_p_pa = 1e12 * chain_p[length(time) - 1]
let i_chain_n_pa = 1e12 * chain_n[length(time) - 1]
let tail_vds_mv = 1000 * (v(vdd)[length(time) - 1] - v(xdut.xcore.x1_tail)[length(time) - 1])
print drift_cm_mv drift_diff_mv shift_p_mv shift_n_mv i_chain_p_pa i_chain_n_pa tail_vds_mv cm_err_mv vos_mv
if tail_vds_mv < 100
  echo "Error: stage-1 tail under 100 mV of drain-source voltage"
end
.endc

.end
