telota reset held from power-up, with a full-scale signal, and over an overload

.include cir/telota.spice

* supply and reference ramped together over 1 us
.param tramp=1u
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Iref vdd iref pwl(0 0 {tramp} {iref})

* vcm through 10 kOhm
Vcmsrc vcmsrc 0 {vcm}
Rcm vcmsrc vcm 10k

* reset through 1 kOhm, 5 ns edges: high with the ramp, released at release1,
* asserted again at assert2 and released at release2
.param release1=400u assert2=2m release2=3m
Vrst rstd 0 pwl(0 0 {tramp} {vdd} {release1} {vdd} {release1 + 5n} 0
+ {assert2} 0 {assert2 + 5n} {vdd} {release2} {vdd} {release2 + 5n} 0)
Rrst rstd rst 1k

* sensor through 5 kOhm a side: a 1 kHz sine of sine_vpp differential from sine_start
* to sine_stop, and a pulse of pulse_v differential, 80 us long with 10 ns edges
.param sine_vpp=0 sine_start=1m sine_stop=2m pulse_v=0 pulse_start=1m
Vsine sine 0 sin(0 {sine_vpp / 2} 1k {sine_start})
Vpulse pulse 0 pwl(0 0 {pulse_start} 0 {pulse_start + 10n} {pulse_v}
+ {pulse_start + 80u} {pulse_v} {pulse_start + 80u + 10n} 0)
Bsig sig 0 v = v(sine) * (time < sine_stop ? 1 : 0) + v(pulse)
Bsp sp 0 v = vcm + v(sig) / 2
Bsn sn 0 v = vcm - v(sig) / 2
Rsp sp inp 5k
Rsn sn inn 5k

Xdut inp inn outp outn vcm iref rst vdd vss telota

* next stage, 1 pF a side
XCLp outp vss cap_cmim w=25.77u l=25.77u
XCLn outn vss cap_cmim w=25.77u l=25.77u

.control
let runs = 0
set trel = 400u
set tend = 650u

* power-up with reset held 400 us
* reset asserted at a positive peak of 0.8 Vpp output once the pseudo-resistor bias is
* up (about 500 us), held 300 us, with the sine ending at a zero crossing 50 us before
* release so that the outputs can settle to vcm
* reset asserted 20 us into a 0.2 V differential input pulse and held 200 us
while runs < 3
  tran 50n $tend 0 200n
  let vc = v(vcm)
  let vd = v(outp) - v(outn)
  let ep = abs(v(outp) - vc)
  let en = abs(v(outn) - vc)
  let e = (ep + en + abs(ep - en)) / 2

  * differential peak-to-peak over the last 100 us of reset
  let held = (time ge $trel - 100u) * (time le $trel)
  let vd_high = vecmax(held * vd - (1 - held) * 10)
  let vd_low = vecmin(held * vd + (1 - held) * 10)
  let reset_pp_mv = 1000 * (vd_high - vd_low)

  * last time either output is outside 15 mV of vcm after release
  let after = (time ge $trel) * (e gt 0.015)
  let t_out = vecmax(after * time)
  let t_release_us = 0
  if t_out > $trel
    let t_release_us = (t_out - $trel) * 1e6
  end
  let n = length(e)
  if e[n - 1] > 0.015
    echo "note: outputs not within 15 mV of vcm at the end of the record, so t_release_us is a lower bound"
  end
  print reset_pp_mv t_release_us
  if runs = 0
    wrdata reset_held.dat vd v(outp) v(outn) v(rst)
  end
  if runs = 1
    wrdata reset_sine.dat vd v(outp) v(outn) v(rst)
  end
  if runs = 2
    wrdata reset_overload.dat vd v(outp) v(outn) v(rst)
  end

  if runs = 0
    alterparam release1=50u
    alterparam sine_vpp=0.08
    alterparam sine_start=450u
    alterparam sine_stop=950u
    alterparam assert2=700u
    alterparam release2=1000u
    set trel = 1000u
    set tend = 1250u
  end
  if runs = 1
    alterparam sine_vpp=0
    alterparam pulse_v=0.2
    alterparam pulse_start=600u
    alterparam assert2=620u
    alterparam release2=820u
    set trel = 820u
    set tend = 1070u
  end
  reset
  let runs = runs + 1
end
.endc

.end
