<!-- Written by `make datasheet` (telota/datasheet.py), which is committed beside it. Do not edit. -->

# telota datasheet

telota is a fully differential, capacitively coupled amplifier for a low-power capacitive or piezoresistive sensor on IHP SG13G2. Its input capacitors couple the sensor into the virtual-ground nodes of a two-stage Miller OTA whose output common mode is held by a differential-difference amplifier, and the feedback capacitors set a gain of 10.

This edition is written by `make datasheet` (telota/datasheet.py) from `signoff run signoff/telota.toml` at commit 80d3916, verdict OPEN (/work/ci_check2/build/signoff/telota) and from `signoff run signoff/telota_core.toml` at commit 80d3916, verdict PASS (/work/ci_check2/build/signoff/telota_core). The plots are drawn by `make plots` (telota/plots.py), and each names the run that drew it at its foot.

## Key parameters

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Input and output common mode | 0.45 V (vcm) |
| Bias reference | 100 nA into iref |
| Closed-loop gain at 1 kHz, tt | 19.96 dB |
| Band at tt | 38.7 Hz to 126 kHz |
| Supply current at tt | 6.69 uA |
| Noise at 10 kHz, tt | 78.3 nV/rtHz |
| Core area | 27,189 um2 |

## Results

Every row of the two configurations is listed with its worst value at each corner. The typical corner is tt (1.2 V, 27 C), the slow one ss (1.08 V, 0 C) and the fast one ff (1.32 V, 70 C). The margin is the distance of the worst value from the limit, negative where the row is missed. An empty cell gave no value there. The status is the report's own, and every row marked pending stands in signoff/pending with its reason.

The amplifier's benches simulate telota_core from its extracted layout, with capacitance only, and the pseudo-resistors and bias from their schematics.

From `signoff run signoff/telota.toml` at commit 80d3916, verdict OPEN (/work/ci_check2/build/signoff/telota).

| Row | Limit | tt | ss | ff | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Supply current into vdd, 1.2 V, 27 C, typical, transistors | at most 10 uA | 6.69 uA |  |  | +3.31 uA | telota_core extracted, rest schematic | met |
| Open-loop differential DC gain of the OTA core with CMFB | at least 62 dB | 70.91 dB | 71.63 dB | 69.7 dB | +7.7 dB | telota_core extracted, rest schematic | met |
| Differential loop phase margin, closed-loop amplifier | at least 55 deg | 120.6 deg | 122.3 deg | 117.6 deg | +62.6 deg | telota_core extracted, rest schematic | met |
| Common-mode loop phase margin, closed-loop amplifier | at least 50 deg | 115.1 deg | 118.7 deg | 66.69 deg | +16.7 deg | telota_core extracted, rest schematic | met |
| Input-referred noise density at 10 kHz, from .noise | at most 100 nV/rtHz | 78.26 nV/rtHz | 70.55 nV/rtHz | 96.71 nV/rtHz | +3.29 nV/rtHz | telota_core extracted, rest schematic | met |
| THD at 1 kHz, 0.8 Vpp differential output, transistors | at most -60 dB | -73.64 dB | -70.18 dB | -77.88 dB | +10.2 dB | telota_core extracted, rest schematic | met |
| Output common-mode error against 0.45 V, worst of 30 mismatch samples, untrimmed | at most 15 mV | 12.29 mV (30 samples) |  |  | +2.71 mV | telota_core extracted, rest schematic | met |
| Closed-loop gain of a 1 kHz sine, 0.8 Vpp differential output, transistors, typical | at least 19.5, at most 20.5 dB | 19.96 dB |  |  | +0.455 dB | telota_core extracted, rest schematic | met |
| Closed-loop gain of a 1 kHz sine, 0.8 Vpp differential output, transistors | at least 19.5, at most 20.5 dB | 19.96 dB | 19.96 dB | 19.94 dB | +0.443 dB | telota_core extracted, rest schematic | met |
| Lower -3 dB frequency of the closed-loop gain | at most 100 Hz | 38.66 Hz | 41.41 Hz | 51.27 Hz | +48.7 Hz | telota_core extracted, rest schematic | met |
| Upper -3 dB frequency of the closed-loop gain | at least 20000 Hz | 1.262e+05 Hz | 1.246e+05 Hz | 1.244e+05 Hz | +1.04e+05 Hz | telota_core extracted, rest schematic | met |
| Time from the supply ramp's start until both outputs stay within 15 mV of 0.45 V | at most 200 us | 22.65 us | 26.22 us | 22.4 us | +174 us | telota_core extracted, rest schematic | met |
| Closed-loop -3 dB bandwidth, Verilog-A model against transistors, error | at most 10 % |  |  |  |  |  | not measured, pending |
| Untrimmed differential output offset, worst of 30 mismatch samples | at most 10 mV | 28.09 mV (30 samples) |  |  | -18.1 mV | telota_core extracted, rest schematic | missed on the schematic (stretch) |
| Supply current into vdd, 1.2 V, 27 C, typical, transistors (stretch) | at most 6 uA | 6.69 uA |  |  | -0.69 uA | telota_core extracted, rest schematic | missed on the schematic (stretch) |
| Output third harmonic from the pseudo-resistor alone, 0.2 V at 1 kHz across it | at most -66 dB |  |  | -76.67 dB | +10.7 dB | telota_core extracted, rest schematic | met |
| Output common-mode error against 0.45 V, nominal devices, settled after reset | at most 15 mV | 0.1833 mV | 0.8467 mV | 0.6977 mV | +14.2 mV | telota_core extracted, rest schematic | met |

The drawn core is judged alone in its own configuration.

From `signoff run signoff/telota_core.toml` at commit 80d3916, verdict PASS (/work/ci_check2/build/signoff/telota_core).

| Row | Limit | tt | ss | ff | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Open-loop differential DC gain of the drawn OTA core with CMFB, extracted | at least 62 dB | 70.91 dB | 71.63 dB | 69.7 dB | +7.7 dB | extracted | met |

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

## Supply current by block

Each MOS with its drain or source on vdd is charged to the block that holds it. The currents are printed by a rerun of the supply bench's deck from the amplifier's run at tt, at the end of its transient, and the sum is checked against the bench's own figure. iref comes from outside and is not counted.

| Block | Current (uA) | Share |
|---|---|---|
| telota_bias | 0.209 | 3.1 % |
| stage 1 | 3.23 | 48.2 % |
| stage 2 | 1.62 | 24.3 % |
| cmfb | 1.62 | 24.2 % |
| telota_pr | 0.012 | 0.2 % |
| sum of the blocks | 6.69 | |
| supply bench, idd_ua | 6.69 | |

## Area

telota_core covers 27,189 um2 in the core's run, with 1,205 fF of extracted wiring capacitance.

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

Outputs after the supply ramp and after release from vdd at tt (startup bench).

![telota_core.png](telota_core.png)

Layout of telota_core, drawn by `make layout-png`. The picture was last changed at commit 5b83e42.
