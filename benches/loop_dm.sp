telota differential loop gain, Tian probe at the ota outputs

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

* tian probe, anti-phase
Vip outp op dc 0 ac 0.5
Vin outn on dc 0 ac 0.5 180
Iip 0 outp dc 0 ac 0
Iin 0 outn dc 0 ac 0 180

* next stage, 1 pF a side
XCLp outp vss cap_cmim w=25.77u l=25.77u
XCLn outn vss cap_cmim w=25.77u l=25.77u

.include benches/hold.inc

.control
.include benches/hold_release.inc
let supply = v(vdd)
set supply = $&supply
setplot const
let runs = 0

* normal mode, then reset
while runs < 2

  * voltage injection
  alter Vip acmag=0.5
  alter Vin acmag=0.5
  alter Iip acmag=0
  alter Iin acmag=0
  ac dec 20 0.01 100meg
  let va = v(outp) - v(outn)
  let ib = i(vip) - i(vin)
  set vrun = {$curplot}

  * current injection
  alter Vip acmag=0
  alter Vin acmag=0
  alter Iip acmag=0.5
  alter Iin acmag=0.5
  ac dec 20 0.01 100meg
  let vcur = v(outp) - v(outn)
  let icur = i(vip) - i(vin)
  if runs = 0
    wrdata loop_dm_vrun.dat {$vrun}.va {$vrun}.ib
    wrdata loop_dm_irun.dat vcur icur
  else
    wrdata loop_dm_reset_vrun.dat {$vrun}.va {$vrun}.ib
    wrdata loop_dm_reset_irun.dat vcur icur
  end

  * reset asserted at the supply level for the second run, whose operating point
  * Newton finds, because the closed switch holds the input nodes
  alter Vrst dc = $supply
  optran 1 1 1 100n 10u 0
  if runs = 0
    op
    if abs(v(outp) - v(vcm)) > 0.03 or abs(v(outn) - v(vcm)) > 0.03
      echo "Error: outputs in reset not within 30 mV of vcm"
    end
  end
  let runs = runs + 1
end
.endc

.end
