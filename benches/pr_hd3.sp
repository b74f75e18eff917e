pr_hd3: telota_pr fed by telota_bias, 0.2 V at 1 kHz across the pseudo-resistor
.include cir/telota_bias.spice
.include cir/telota_pr.spice

.param tsettle=30m tsignal=30m amplitude=0.2
.csparam tsettle={tsettle}
.csparam tstop={tsettle+tsignal}

* pA currents and sub-pA harmonics need tolerances far below the defaults
.options method=gear reltol=3e-4 abstol=1e-16 vntol=1e-9 chgtol=1e-20

* supplies, the pseudo-resistor on its own supply to read its current
vdd vdd 0 {vdd}
vddpr vddpr 0 {vdd}
vvcm vcm 0 {vcm}
iiref 0 iref {iref}
Xbias iref vbp vrz vpr vlk vcm vdd 0 telota_bias
Xpr a b rst vbp vpr vlk vddpr 0 telota_pr

* output held at common mode, swing driven onto a through a 200 fF cap
vb b 0 {vcm}
vdrive drive 0 dc {vcm} sin({vcm} {amplitude} 1k {tsettle})
XCf drive a cap_cmim w=11.49u l=11.49u

* input device, biased like the input pair with its gate on vcm
* Its gate current is copied into a by iinput after the first operating point,
* so the swing on a does not modulate it. The device is switched off before the
* transient because its pA gate current beside a 1 uA channel stalls the time step.
XMin indrain ingate insource insource sg13_lv_pmos w=45u l=1.5u ng=5
vingate ingate 0 {vcm}
iinsource 0 insource 1.6u
vindrain indrain 0 0.35
iinput 0 a dc 0

* reset held for 100 us, then released
vrst rst 0 dc 0 pwl(0 {vdd} 100u {vdd} 100.01u 0)

* impedance probe at a, ac only
iprobe 0 a dc 0 ac 1

.control
set num_threads=1

* input gate current at the default tolerance, which converges at every corner
option reltol=1e-3
op
let ig_input = i(vingate)
set ig_input = $&ig_input

* released operating point with it
option reltol=3e-4
alter iinput dc = $ig_input
op
let supply = v(vdd)
let shift_mv = 1000*(v(a)-v(b))
let ig_input_pa = 1e12*$ig_input
let ig_replica_pa = 0
let ig_replica_pa = ig_replica_pa + @n.xbias.xm12.nsg13_lv_pmos[igs] + @n.xbias.xm12.nsg13_lv_pmos[igd] + @n.xbias.xm12.nsg13_lv_pmos[igb]
let ig_replica_pa = ig_replica_pa + @n.xbias.xm13.nsg13_lv_pmos[igs] + @n.xbias.xm13.nsg13_lv_pmos[igd] + @n.xbias.xm13.nsg13_lv_pmos[igb]
let ig_replica_pa = ig_replica_pa + @n.xbias.xm32.nsg13_lv_pmos[igs] + @n.xbias.xm32.nsg13_lv_pmos[igd] + @n.xbias.xm32.nsg13_lv_pmos[igb]
let ig_replica_pa = ig_replica_pa + @n.xbias.xm15.nsg13_lv_pmos[igs] + @n.xbias.xm15.nsg13_lv_pmos[igd] + @n.xbias.xm15.nsg13_lv_pmos[igb]
let ig_replica_pa = 1e12*ig_replica_pa
let i_sink_pa = 1e12*(@n.xpr.xm3.nsg13_lv_nmos[ids] - @n.xpr.xm3.nsg13_lv_nmos[igd])
let i_sense_pa = 1e12*(@n.xbias.xm14.nsg13_lv_nmos[ids] - @n.xbias.xm14.nsg13_lv_nmos[igd])
let sink_ratio = i_sink_pa/ig_input_pa
let idd_pr_na = -1e9*i(vddpr)
let idd_bias_na = -1e9*i(vdd)
let r_switch_off_gohm = 1e-9/@n.xpr.xm4.nsg13_lv_nmos[gds]

* a transient op left unsettled shows as a line that does not carry its feed,
* or as a replica gate away from vcm
let vpr_error = abs((@n.xbias.xm9.nsg13_lv_nmos[ids] + @n.xbias.xm25.nsg13_lv_pmos[ids])/@n.xbias.xm8.nsg13_lv_pmos[ids] - 1)
let gate_error_mv = 1000*abs(v(xbias.lkgate) - v(vcm))
let input_error = abs(i(vingate)/$ig_input - 1)
let settled = 0
if vpr_error < 0.01 & gate_error_mv < 20 & input_error < 0.01
  let settled = 1
end
if settled < 1
  echo "error: operating point not settled"
  quit 1
end

echo "shift_mv = $&shift_mv"
echo "ig_input_pa = $&ig_input_pa"
echo "ig_replica_pa = $&ig_replica_pa"
echo "i_sink_pa = $&i_sink_pa"
echo "i_sense_pa = $&i_sense_pa"
echo "sink_ratio = $&sink_ratio"
echo "r_switch_off_gohm = $&r_switch_off_gohm"
echo "idd_pr_na = $&idd_pr_na"
echo "idd_bias_na = $&idd_bias_na"
let idd_two_pr_na = 2*idd_pr_na
echo "idd_two_pr_na = $&idd_two_pr_na"
echo "v_vbp = $&v(vbp)"
echo "v_vrz = $&v(vrz)"
echo "v_vpr = $&v(vpr)"
echo "v_vlk = $&v(vlk)"
echo "v_lkgate = $&v(xbias.lkgate)"
set supply = $&supply
let a_op = v(a)
set a_op = $&a_op

* resistance seen at a, 10 mHz
ac lin 1 0.01 0.01
let r_pr_gohm = 1e-9*real(v(a))
let f_low_hz = 1/(2*pi*1e9*r_pr_gohm*200e-15)
echo "r_pr_gohm = $&r_pr_gohm"
echo "f_low_hz = $&f_low_hz"

* switch closed
alter vrst dc = $supply
* the input device is switched off for the transient, its current is in iinput
alter iinsource dc = 0
alter vingate dc = 0
alter vindrain dc = 0
op
let r_switch_on_kohm = 1e-3/@n.xpr.xm4.nsg13_lv_nmos[gds]
echo "r_switch_on_kohm = $&r_switch_on_kohm"

* reset release, settling, then the swing
tran 1u $&tstop 0 1u
meas tran a_reset find v(a) at=99u
meas tran a_released find v(a) at=101u
meas tran a_settled find v(a) at=$&tsettle
if time[length(time)-1] < 0.999*tstop
  echo "error: transient stopped early"
  quit 1
end
let inject_mv = 1000*(a_released - a_reset)
let shift_settled_mv = 1000*(a_settled - v(b)[0])
echo "inject_mv = $&inject_mv"
echo "shift_settled_mv = $&shift_settled_mv"

* last five periods on a uniform grid
linearize v(a) v(b) i(vb)
let first = length(time) - 5001
let last = length(time) - 2
let tw = time[first,last]
let iw = i(vb)[first,last]
let vw = v(a)[first,last] - v(b)[first,last]
let w1 = 2*pi*1k*tw
let i1_pa = 2e12*sqrt(mean(iw*cos(w1))^2 + mean(iw*sin(w1))^2)
let i3_pa = 2e12*sqrt(mean(iw*cos(3*w1))^2 + mean(iw*sin(3*w1))^2)
let v1_mv = 2e3*sqrt(mean(vw*cos(w1))^2 + mean(vw*sin(w1))^2)
let hd3_out_db = 20*log10(1e-12*i3_pa/(2*pi*3k*200e-15*1e-3*v1_mv))
let dc_walk_mv = 1000*(mean(v(a)[first,last]) - $a_op)
echo "v1_mv = $&v1_mv"
echo "i1_pa = $&i1_pa"
echo "i3_pa = $&i3_pa"
echo "hd3_out_db = $&hd3_out_db"
echo "dc_walk_mv = $&dc_walk_mv"
.endc
.end
