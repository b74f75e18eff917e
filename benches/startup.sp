telota start-up from a supply ramp, and from outputs held at vdd

.include cir/telota.spice

* supply ramp over 10 us, reset held until 50 us
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
.param tramp=10u hold=0
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref 0 iref {iref}

* quiet sources through 1 kOhm, reset through 1 kOhm
Vsp sp 0 {vcm}
Vsn sn 0 {vcm}
Rsp sp inp 1k
Rsn sn inn 1k
Vrst rstd 0 pwl(0 0 {tramp} {vdd} 50u {vdd} 50.01u 0)
Rrst rstd rst 1k

Xdut inp inn outp outn vcm iref rst vdd vss telota

* next stage, 1 pF a side
XCLp outp vss cap_cmim w=25.77u l=25.77u
XCLn outn vss cap_cmim w=25.77u l=25.77u

* outputs held at vdd through a switch that opens at 20 us in the second run
Vhold hold 0 pwl(0 {hold} 20u {hold} 20.01u 0)
Bhold holdp 0 v = v(vdd) * v(hold)
Shp outp holdp hold 0 swhold
Shn outn holdp hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=100 roff=1e15

.control
let runs = 0

* supply ramp, then outputs forced to vdd with the supply up
while runs < 2
  tran 50n 300u 0 200n
  let vc = v(vcm)
  let ep = abs(v(outp) - vc)
  let en = abs(v(outn) - vc)
  let e = (ep + en + abs(ep - en)) / 2
  let n = length(e)
  if e[n - 1] > 0.015
    echo "Error: outputs not within 15 mV of vcm at the end of the run"
  end
  meas tran t_last when e=0.015 cross=last
  let t_settle_us = t_last * 1e6
  print t_settle_us
  if runs = 0
    wrdata startup_ramp.dat v(outp) v(outn) v(vdd)
  else
    wrdata startup_held.dat v(outp) v(outn) v(vdd)
  end

  alterparam tramp=1n
  alterparam hold=1
  reset
  let runs = runs + 1
end
.endc

.end
