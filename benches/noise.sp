telota input-referred noise

.include cir/telota.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Iref 0 iref {iref}

* one differential source through 1 kOhm a side, reset low
Vcms sn 0 {vcm}
Vs sp sn dc 0 ac 1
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

* a 10 Hz band at 10 kHz, so that noise2 holds each device's share
noise v(outp, outn) Vs lin 2 10k 10.01k 1
setplot noise1
let vn_10k_nv = inoise_spectrum[0] * 1e9
print vn_10k_nv
setplot noise2
set filetype = ascii
write noise_devices.raw

* density from 1 Hz to 1 MHz for the datasheet, from a second operating point
noise v(outp, outn) Vs dec 10 1 1meg
setplot noise3
wrdata noise_density.dat inoise_spectrum onoise_spectrum
.endc

.end
