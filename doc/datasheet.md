<!-- Written by `make datasheet` (telota/datasheet.py), which is committed beside it. Do not edit. -->

# telota datasheet

telota is a fully differential, capacitively coupled amplifier for a low-power capacitive or piezoresistive sensor on IHP SG13G2. Its input capacitors couple the sensor into the virtual-ground nodes of a two-stage Miller OTA whose output common mode is held by a differential-difference amplifier, and the feedback capacitors set a gain of 10.

This edition is written by `make datasheet` (telota/datasheet.py) from `signoff run signoff/telota.toml` at commit e05725e, verdict OPEN and from `signoff run signoff/telota_core.toml` at commit e05725e, verdict PASS. The plots are drawn by `make plots` (telota/plots.py), and each names the run that drew it at its foot.

## Key parameters

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Input and output common mode | 0.45 V (vcm) |
| Bias reference | 100 nA into iref |
| Closed-loop gain at 1 kHz, tt | 19.96 dB |
| Band at tt | 52.6 Hz to 49.6 kHz |
| Supply current at tt | 5.91 uA |
| Noise at 10 kHz, tt | 78 nV/rtHz |
| Core area | 41,585 um2 |

## Results

Every row of the two configurations is listed with its worst value at each corner. The typical corner is tt (1.2 V, 27 C), the slow one ss (1.08 V, 0 C) and the fast one ff (1.32 V, 70 C). The margin is the distance of the worst value from the limit, negative where the row is missed. An empty cell gave no value there. The status is the report's own, and every row marked pending stands in signoff/pending with its reason.

The amplifier's benches simulate telota_core from its extracted layout, with capacitance only, and the pseudo-resistors and bias from their schematics.

From `signoff run signoff/telota.toml` at commit e05725e, verdict OPEN.

| Row | Limit | tt | ss | ff | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Supply current into vdd, 1.2 V, 27 C, typical, transistors | at most 10 uA | 5.908 uA |  |  | +4.09 uA | telota_core extracted, rest schematic | met |
| Open-loop differential DC gain of the OTA core with CMFB | at least 62 dB | 71.12 dB | 71.86 dB | 69.68 dB | +7.68 dB | telota_core extracted, rest schematic | met |
| Differential loop phase margin, closed-loop amplifier | at least 55 deg | 100.3 deg | 98.73 deg | 100.6 deg | +43.7 deg | telota_core extracted, rest schematic | met |
| Common-mode loop phase margin, closed-loop amplifier | at least 50 deg | 101.4 deg | 97.53 deg | 105.7 deg | +47.5 deg | telota_core extracted, rest schematic | met |
| Input-referred noise density at 10 kHz, from .noise | at most 100 nV/rtHz | 78 nV/rtHz | 70.84 nV/rtHz | 94.79 nV/rtHz | +5.21 nV/rtHz | telota_core extracted, rest schematic | met |
| THD at 1 kHz, 0.8 Vpp differential output, transistors | at most -60 dB | -74.14 dB | -68.11 dB | -79.51 dB | +8.11 dB | telota_core extracted, rest schematic | met |
| Output common-mode error against 0.45 V, worst of 30 mismatch samples, untrimmed | at most 15 mV | 14.72 mV (30 samples) |  |  | +0.277 mV | telota_core extracted, rest schematic | met |
| Closed-loop gain of a 1 kHz sine, 0.8 Vpp differential output, transistors, typical | at least 19.5, at most 20.5 dB | 19.96 dB |  |  | +0.459 dB | telota_core extracted, rest schematic | met |
| Closed-loop gain of a 1 kHz sine, 0.8 Vpp differential output, transistors | at least 19.5, at most 20.5 dB | 19.96 dB | 19.97 dB | 19.94 dB | +0.443 dB | telota_core extracted, rest schematic | met |
| Lower -3 dB frequency of the closed-loop gain | at most 100 Hz | 52.58 Hz | 47.09 Hz | 68.26 Hz | +31.7 Hz | telota_core extracted, rest schematic | met |
| Upper -3 dB frequency of the closed-loop gain | at least 20000 Hz | 4.961e+04 Hz | 5.049e+04 Hz | 4.824e+04 Hz | +2.82e+04 Hz | telota_core extracted, rest schematic | met |
| Time from the supply ramp's start until both outputs stay within 15 mV of 0.45 V | at most 200 us | 50.38 us | 50.32 us | 50.43 us | +150 us | telota_core extracted, rest schematic | met |
| Closed-loop -3 dB bandwidth, Verilog-A model against transistors, error | at most 10 % | 0.6736 % | 0.01094 % | 0.3109 % | +9.33 % | telota_core extracted, rest schematic | met |
| Untrimmed differential output offset, worst of 30 mismatch samples | at most 10 mV | 14.23 mV (30 samples) |  |  | -4.23 mV | telota_core extracted, rest schematic | missed on the schematic (stretch) |
| Supply current into vdd, 1.2 V, 27 C, typical, transistors (stretch) | at most 6 uA | 5.908 uA |  |  | +0.0916 uA | telota_core extracted, rest schematic | met on the schematic (stretch) |
| Output third harmonic from the pseudo-resistor alone, 0.2 V at 1 kHz across it | at most -66 dB |  |  | -79.48 dB | +13.5 dB | telota_core extracted, rest schematic | met |
| Output common-mode error against 0.45 V, nominal devices, settled after reset | at most 15 mV | 1.01 mV | 2.352 mV | 0.7519 mV | +12.6 mV | telota_core extracted, rest schematic | met |
| Differential output noise from 100 Hz to 10 MHz over that from 100 Hz to 20 kHz | at most 3 dB | 2.125 dB | 2.769 dB | 1.129 dB | +0.231 dB | telota_core extracted, rest schematic | met |
| Differential output peak-to-peak over the last 100 us of a held reset | at most 30 mV | 0.5953 mV | 0.9012 mV | 0.3506 mV | +29.1 mV | telota_core extracted, rest schematic | met |
| Differential output peak-to-peak over the last 100 us of a held reset, typical process at 1.08 V and 0 C | at most 30 mV | 0.6376 mV |  |  | +29.4 mV | telota_core extracted, rest schematic | met |
| Time from the release of a held reset until both outputs stay within 15 mV of 0.45 V | at most 200 us | 0.3781 us | 0.3114 us | 0.3906 us | +200 us | telota_core extracted, rest schematic | met |
| Time from the release of a held reset until both outputs stay within 15 mV of 0.45 V, typical process at 1.08 V and 0 C | at most 200 us | 0.3341 us |  |  | +200 us | telota_core extracted, rest schematic | met |

The drawn core is judged alone in its own configuration.

From `signoff run signoff/telota_core.toml` at commit e05725e, verdict PASS.

| Row | Limit | tt | ss | ff | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Open-loop differential DC gain of the drawn OTA core with CMFB, extracted | at least 62 dB | 71.12 dB | 71.86 dB | 69.68 dB | +7.68 dB | extracted | met |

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
| rst | input | reset, active high, bridges Cf and the pseudo-resistor with a switch and 1 MOhm, and switches in more of stage 2 |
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
| rst | input | reset, active high, switches in the stage-2 boost |
| vdd | supply | positive supply |
| vss | supply | ground |

## Output noise

The noise bench integrates the differential output noise of the closed loop from 100 Hz to 20 kHz and to 10 MHz. A sampler on the outputs without an anti-alias filter folds the wider band into its own.

| Corner | 100 Hz to 20 kHz | 100 Hz to 10 MHz | Excess above the band |
|---|---|---|---|
| tt | 291 uV rms | 371 uV rms | 2.13 dB |
| ss | 217 uV rms | 298 uV rms | 2.77 dB |
| ff | 485 uV rms | 553 uV rms | 1.13 dB |

## Supply current by block

Each MOS with its drain or source on vdd is charged to the block that holds it. The currents are printed by a rerun of the supply bench's deck from the amplifier's run at tt, at the end of its transient, and the sum is checked against the bench's own figure. iref comes from outside and is not counted.

| Block | Current (uA) | Share |
|---|---|---|
| telota_bias | 0.206 | 3.5 % |
| stage 1 | 2.82 | 47.8 % |
| stage 2 | 1.22 | 20.7 % |
| cmfb | 1.62 | 27.4 % |
| telota_pr | 0.0397 | 0.7 % |
| sum of the blocks | 5.91 | |
| supply bench, idd_ua | 5.91 | |

## Area

telota_core covers 41,585 um2 in the core's run, with 1,692 fF of extracted wiring capacitance.

## Devices at tt

The device table is left out of this edition because doc/devices_tt.csv was not written when it was made.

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

Outputs at tt after a 10 us supply ramp with rst released 50 us after the ramp's start, and after release from vdd (startup bench). A 1 ms supply ramp with rst held until its end fails at ss, where the output common mode stays far above vcm for tens of milliseconds (README, results).

![telota_core.png](telota_core.png)

Layout of telota_core, drawn by `make layout-png`. The picture was last changed at commit 44ebceb.
