<!-- Written by `make datasheet` (telota/datasheet.py), which is committed beside it. Do not edit. -->

# telota datasheet

telota is a fully differential, capacitively coupled amplifier for a low-power capacitive or piezoresistive sensor on IHP SG13G2. Its input capacitors couple the sensor into the virtual-ground nodes of a two-stage Miller OTA whose output common mode is held by a differential-difference amplifier, and the feedback capacitors set a gain of 10.

This edition is written by `make datasheet` (telota/datasheet.py) from `signoff run signoff/telota.toml` at commit d2afcf3, verdict PASS and from `signoff run signoff/telota_core.toml` at commit d2afcf3, verdict PASS. The plots are drawn by `make plots` (telota/plots.py), and each names the run that drew it at its foot.

## Key parameters

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Input and output common mode | 0.45 V (vcm) |
| Bias reference | 100 nA into iref |
| Closed-loop gain at 1 kHz, tt | 19.96 dB |
| Band at tt | 52.6 Hz to 49.5 kHz |
| Supply current at tt | 5.91 uA |
| Noise at 10 kHz, tt | 78 nV/rtHz |
| Core area | 34,490 um2 |

## Results

Every row of the two configurations is listed with its worst value at each corner. The typical corner is tt (1.2 V, 27 C), the slow one ss (1.08 V, 0 C) and the fast one ff (1.32 V, 70 C). The margin is the distance of the worst value from the limit, negative where the row is missed. An empty cell gave no value there. The status is the report's own, and every row marked pending stands in signoff/pending with its reason.

The amplifier's benches simulate telota_core from its extracted layout, with capacitance only, and the pseudo-resistors and bias from their schematics.

From `signoff run signoff/telota.toml` at commit d2afcf3, verdict PASS.

| Row | Limit | tt | ss | ff | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Supply current into vdd, 1.2 V, 27 C, typical, transistors | at most 10 uA | 5.907 uA |  |  | +4.09 uA | telota_core extracted, rest schematic | met |
| Open-loop differential DC gain of the OTA core with CMFB | at least 62 dB | 71.13 dB | 71.86 dB | 69.88 dB | +7.88 dB | telota_core extracted, rest schematic | met |
| Differential loop phase margin, closed-loop amplifier | at least 55 deg | 100.5 deg | 98.9 deg | 101.2 deg | +43.9 deg | telota_core extracted, rest schematic | met |
| Common-mode loop phase margin, closed-loop amplifier | at least 50 deg | 101.6 deg | 97.6 deg | 107 deg | +47.6 deg | telota_core extracted, rest schematic | met |
| Input-referred noise density at 10 kHz, from .noise | at most 100 nV/rtHz | 78 nV/rtHz | 70.84 nV/rtHz | 94.76 nV/rtHz | +5.24 nV/rtHz | telota_core extracted, rest schematic | met |
| THD at 1 kHz, 0.8 Vpp differential output, transistors | at most -60 dB | -74.15 dB | -68.1 dB | -79.79 dB | +8.1 dB | telota_core extracted, rest schematic | met |
| Output common-mode error against 0.45 V, worst of 30 mismatch samples, untrimmed | at most 15 mV | 11.14 mV (30 samples) |  |  | +3.86 mV | telota_core extracted, rest schematic | met |
| Closed-loop gain of a 1 kHz sine, 0.8 Vpp differential output, transistors, typical | at least 19.5, at most 20.5 dB | 19.96 dB |  |  | +0.46 dB | telota_core extracted, rest schematic | met |
| Closed-loop gain of a 1 kHz sine, 0.8 Vpp differential output, transistors | at least 19.5, at most 20.5 dB | 19.96 dB | 19.97 dB | 19.94 dB | +0.444 dB | telota_core extracted, rest schematic | met |
| Lower -3 dB frequency of the closed-loop gain | at most 100 Hz | 52.57 Hz | 47.09 Hz | 68.31 Hz | +31.7 Hz | telota_core extracted, rest schematic | met |
| Upper -3 dB frequency of the closed-loop gain | at least 20000 Hz | 4.945e+04 Hz | 5.034e+04 Hz | 4.802e+04 Hz | +2.8e+04 Hz | telota_core extracted, rest schematic | met |
| Time from the supply ramp's start until both outputs stay within 15 mV of 0.45 V | at most 200 us | 63.61 us | 93.75 us | 31.76 us | +106 us | telota_core extracted, rest schematic | met |
| Closed-loop -3 dB bandwidth, Verilog-A model against transistors, error | at most 10 % | 0.6508 % | 0.01672 % | 0.3 % | +9.35 % | telota_core extracted, rest schematic | met |
| Untrimmed differential output offset, worst of 30 mismatch samples | at most 10 mV | 14.68 mV (30 samples) |  |  | -4.68 mV | telota_core extracted, rest schematic | missed on the schematic (stretch) |
| Supply current into vdd, 1.2 V, 27 C, typical, transistors (stretch) | at most 6 uA | 5.907 uA |  |  | +0.0933 uA | telota_core extracted, rest schematic | met on the schematic (stretch) |
| Output third harmonic from the pseudo-resistor alone, 0.2 V at 1 kHz across it | at most -66 dB |  |  | -79.48 dB | +13.5 dB | telota_core extracted, rest schematic | met |
| Output common-mode error against 0.45 V, nominal devices, settled after reset | at most 15 mV | 0.9704 mV | 2.358 mV | 0.0351 mV | +12.6 mV | telota_core extracted, rest schematic | met |
| Differential output noise from 100 Hz to 10 MHz over that from 100 Hz to 20 kHz | at most 3 dB | 2.204 dB | 2.856 dB | 1.19 dB | +0.144 dB | telota_core extracted, rest schematic | met |

The drawn core is judged alone in its own configuration.

From `signoff run signoff/telota_core.toml` at commit d2afcf3, verdict PASS.

| Row | Limit | tt | ss | ff | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Open-loop differential DC gain of the drawn OTA core with CMFB, extracted | at least 62 dB | 71.13 dB | 71.86 dB | 69.88 dB | +7.88 dB | extracted | met |

## Pins

### telota

| Pin | Direction | Description |
|---|---|---|
| inp | input | sensor input, DC-free, coupled through Cin |
| inn | input | sensor input, DC-free, coupled through Cin |
| outp | output | differential output around vcm, (outp - outn) = 10 (inp - inn) in band |
| outn | output | differential output around vcm |
| vcm | input | common-mode reference |
| iref | input | bias current into the pin |
| rst | input | reset, active high, shorts Cf and the pseudo-resistor |
| vdd | supply | positive supply |
| vss | supply | ground |

### telota_core

| Pin | Direction | Description |
|---|---|---|
| ip | input | non-inverting input of stage 1 (xp) |
| in | input | inverting input of stage 1 (xn) |
| op | output | OTA output, drives outp |
| on | output | OTA output, drives outn |
| sp | input | DDA sense input, joined to outp in telota |
| sn | input | DDA sense input, joined to outn in telota |
| vcm | input | DDA reference and stage-1 tail bypass |
| vbp | input | PMOS bias from telota_bias |
| vrz | input | gate of the nulling devices, from telota_bias |
| vdd | supply | positive supply |
| vss | supply | ground |

## Output noise

The noise bench integrates the differential output noise of the closed loop from 100 Hz to 20 kHz and to 10 MHz. A sampler on the outputs without an anti-alias filter folds the wider band into its own.

| Corner | 100 Hz to 20 kHz | 100 Hz to 10 MHz | Excess above the band |
|---|---|---|---|
| tt | 291 uV rms | 375 uV rms | 2.20 dB |
| ss | 217 uV rms | 301 uV rms | 2.86 dB |
| ff | 485 uV rms | 557 uV rms | 1.19 dB |

## Supply current by block

Each MOS with its drain or source on vdd is charged to the block that holds it. The currents are printed by a rerun of the supply bench's deck from the amplifier's run at tt, at the end of its transient, and the sum is checked against the bench's own figure. iref comes from outside and is not counted.

| Block | Current (uA) | Share |
|---|---|---|
| telota_bias | 0.206 | 3.5 % |
| stage 1 | 2.83 | 47.8 % |
| stage 2 | 1.22 | 20.6 % |
| cmfb | 1.62 | 27.4 % |
| telota_pr | 0.0397 | 0.7 % |
| sum of the blocks | 5.91 | |
| supply bench, idd_ua | 5.91 | |

## Area

telota_core covers 34,490 um2 in the core's run, with 1,242 fF of extracted wiring capacitance.

## Devices at tt

Sizes, operating points and the ACM estimate of gm/ID against the simulated one, from doc/devices_tt.csv.

| Device | Block | W (um) | L (um) | ng | ID (nA) | IC | gm/ID, ACM (1/V) | gm/ID, simulated (1/V) | Error (%) | Note |
|---|---|---|---|---|---|---|---|---|---|---|
| XM0 | telota_stage1 | 256 | 4 | 32 | 3228 | 1.093 | 26.57 | 26.67 | -0.3 |  |
| XM1p | telota_stage1 | 45 | 1.5 | 5 | 1607 | 1.162 | 26.32 | 26.48 | -0.6 |  |
| XM1n | telota_stage1 | 45 | 1.5 | 5 | 1607 | 1.162 | 26.32 | 26.48 | -0.6 |  |
| XM3p | telota_stage1 | 8 | 8 | 8 | 1614 | 8.102 | 16.07 | 15.74 | 2.1 |  |
| XM3n | telota_stage1 | 8 | 8 | 8 | 1614 | 8.102 | 16.07 | 15.74 | 2.1 |  |
| XM2p | telota_stage1 | 1 | 10 | 1 | 6.533 | 1.416 | 25.45 | 26.08 | -2.4 |  |
| XM2n | telota_stage1 | 1 | 10 | 1 | 6.533 | 1.416 | 25.45 | 26.08 | -2.4 |  |
| XM5p | telota_stage2 | 4 | 8 | 4 | 812.1 | 8.154 | 16.03 | 15.73 | 1.9 |  |
| XM5n | telota_stage2 | 4 | 8 | 4 | 812.1 | 8.154 | 16.03 | 15.73 | 1.9 |  |
| XM6p | telota_stage2 | 64 | 4 | 8 | 812.1 | 1.1 | 26.55 | 26.74 | -0.7 |  |
| XM6n | telota_stage2 | 64 | 4 | 8 | 812.1 | 1.1 | 26.55 | 26.74 | -0.7 |  |
| XMzp | telota_stage2 | 1.3 | 2 | 1 | 0.0003966 | 3.063e-06 | none | none | none | no DC current (nulling resistor in triode at 164 kOhm), so gm/ID is not defined |
| XMzn | telota_stage2 | 1.3 | 2 | 1 | 0.0002326 | 1.797e-06 | none | none | none | no DC current (nulling resistor in triode at 164 kOhm), so gm/ID is not defined |
| XMtsp | telota_cmfb | 32 | 4 | 4 | 404.2 | 1.095 | 26.57 | 26.69 | -0.4 |  |
| XMtrp | telota_cmfb | 32 | 4 | 4 | 404.2 | 1.095 | 26.57 | 26.69 | -0.4 |  |
| XMtsn | telota_cmfb | 32 | 4 | 4 | 404.2 | 1.095 | 26.57 | 26.69 | -0.4 |  |
| XMtrn | telota_cmfb | 32 | 4 | 4 | 404.2 | 1.095 | 26.57 | 26.69 | -0.4 |  |
| XMsp | telota_cmfb | 80 | 1 | 8 | 403.9 | 0.1095 | 31.67 | 31.14 | 1.7 |  |
| XMrp | telota_cmfb | 80 | 1 | 8 | 404.4 | 0.1096 | 31.67 | 31.2 | 1.5 |  |
| XMsn | telota_cmfb | 80 | 1 | 8 | 403.9 | 0.1095 | 31.67 | 31.14 | 1.7 |  |
| XMrn | telota_cmfb | 80 | 1 | 8 | 404.4 | 0.1096 | 31.67 | 31.2 | 1.5 |  |
| XMc | telota_cmfb | 4 | 8 | 4 | 807.7 | 8.11 | 16.06 | 15.74 | 2.1 |  |

## Plots

![closed_gain.png](closed_gain.png)

Closed-loop differential gain against frequency at tt, ss and ff (closed bench).

![noise_density.png](noise_density.png)

Input-referred noise density against frequency at tt (noise bench).

![loop_gain.png](loop_gain.png)

Differential and common-mode loop gain at tt (loop_dm and loop_cm benches).

![thd_spectrum.png](thd_spectrum.png)

Spectrum of the differential output with a 1 kHz sine of 0.8 Vpp at tt (thd bench).

![startup.png](startup.png)

Outputs after the supply ramp and after release from vdd at tt (startup bench).

![telota_core.png](telota_core.png)

Layout of telota_core, drawn by `make layout-png`. The picture was last changed at commit 44ebceb.
