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

.include benches/hold.inc

.control
.include benches/hold_release.inc

* a 10 Hz band at 10 kHz, so that noise2 holds each device's share
noise v(outp, outn) Vs lin 2 10k 10.01k 1
setplot noise1
let vn_10k_nv = inoise_spectrum[0] * 1e9
print vn_10k_nv
setplot noise2
set filetype = ascii
write noise_devices.raw

* density from 1 Hz to 1 MHz for the datasheet
noise v(outp, outn) Vs dec 10 1 1meg
setplot noise3
wrdata noise_density.dat inoise_spectrum onoise_spectrum

* differential output noise, integrated over the band and up to 10 MHz, with the
* excess that a sampler without an anti-alias filter folds into the band
* The band runs on a linear grid, because a decade grid stops short of 20 kHz.
noise v(outp, outn) Vs lin 200 100 20k
let onoise_20k_uv = onoise_total * 1e6
print onoise_20k_uv
set band = $&onoise_20k_uv
noise v(outp, outn) Vs dec 20 100 10meg
let onoise_10meg_uv = onoise_total * 1e6
let onoise_excess_db = db(onoise_10meg_uv / $band)
print onoise_10meg_uv onoise_excess_db
.endc

.end
