# telota

telota is a fully differential, capacitively coupled amplifier for a low-power capacitive or piezoresistive sensor chip on IHP SG13G2. It gives a gain of 10 from 100 Hz to 20 kHz and draws
<!-- supply start -->
5.91 uA at tt (supply bench, `signoff run signoff/telota.toml` at commit e05725e)
<!-- supply end -->
from 1.2 V. The input capacitors (2 pF) couple the sensor into the virtual-ground nodes of a two-stage Miller OTA, and the feedback capacitors (200 fF) set the gain. A series MOS pseudo-resistor across each feedback capacitor holds the DC level of the input nodes, and a reset switch shorts it at start-up.

Microwatt fully differential OTAs usually sense their output common mode with resistors, which either load the output stage or need megaohm parts. telota senses the common mode at transistor gates with a differential-difference amplifier (DDA), so nothing resistive hangs on the outputs. Every device is sized from its inversion coefficient IC = ID/Ispec with the ACM relation gm/ID = 2/(n Ut (sqrt(1+IC)+1)), in which Ispec is a quarter of the drain current where the weak-inversion plateau and the strong-inversion asymptote of a 10 um x 10 um device cross. Sizing takes Ispec and n from a fit of the whole ACM curve, whose asymptotes cross at exactly 4 Ispec, because a tangent drawn on the simulated curve reads 16 % to 22 % lower (doc/sizing.md).

```
              +---- Cf 200f ----------------------------------+
              +---- telota_pr (rst, vpr, vsource) ------------+
              |                                               |
 inp --Rs--||-+-- xp --> ip +----------------+ on --+------ outn --| 1p
          Cin 2p            |  telota_core   |      +--> sn (DDA sense)
 inn --Rs--||-+-- xn --> in |  stage1 (M1)   | op --+------ outp --| 1p
              |             |  stage2 (M5,Cc)|      +--> sp (DDA sense)
              |             |  cmfb (DDA)    |                |
              +---- Cf 200f +----------------+----------------+
              +---- telota_pr (rst, vpr, vsource)
 iref (100 nA) --> telota_bias --> vbp, vrz, vpr, vsource
 vcm (0.45 V) -------------------------> core (DDA reference)
```

## Results

The table below is written by `make datasheet` (telota/datasheet.py) from the spec/values.csv and report.json of the last `signoff run` of each configuration, so no figure in it is typed. The same script writes doc/datasheet.md, which adds the key parameters, pins, supply current by block, area, device table and plots. The typical corner is tt (1.2 V, 27 C), the slow one ss (1.08 V, 0 C), the fast one ff (1.32 V, 70 C). The margin is the distance of the worst value from the limit, negative where the row is missed. The Netlist column says what the sign-off simulated: "extracted" is the core alone from its layout, and "telota_core extracted, rest schematic" marks the amplifier's rows, whose pseudo-resistors and bias stay schematic. The Status column is the report's own. A row with an empty cell gave no value there, and every row marked pending stands in signoff/pending with its reason.

<!-- results start -->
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

From `signoff run signoff/telota_core.toml` at commit e05725e, verdict PASS.

| Row | Limit | tt | ss | ff | Margin | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Open-loop differential DC gain of the drawn OTA core with CMFB, extracted | at least 62 dB | 71.12 dB | 71.86 dB | 69.68 dB | +7.68 dB | extracted | met |
<!-- results end -->

The start-up row comes from the startup bench, which ramps the supply from 0 V to its corner value in 10 us with rst released 50 us after the ramp's start, and runs once more with the outputs held at vdd until 20 us. A slower supply ramp can fail. At ss, a 1 ms ramp with the 100 nA reference ramped alongside and rst held until the ramp ends, or 50 us past it, leaves both outputs near 0.72 V and the input nodes about 10 mV above them, with the stage-1 tail within 15 mV of the supply, so the pair and with it the common-mode loop are starved. The output common mode then falls only at the pseudo-resistors' pA rate and is still 0.26 V above vcm 30 ms after a release 50 us past the ramp's end. With the reference at its full current from the start, the same ramp settles at vcm before release (copies of the startup bench at ss, `signoff sim signoff/telota.toml BENCH --corner ss`, on the circuit of commit 52562fb).

The reset rows come from the reset bench, which ramps the supply and the 100 nA reference together in 1 us and feeds the sensor through 5 kOhm a side and vcm through 10 kOhm. It holds rst from power-up to 400 us, asserts it for 300 us at a positive peak of a 0.8 Vpp output (the sine ending at a zero crossing 50 us before release), and asserts it for 200 us from 20 us into an 80 us, 0.2 V differential input pulse. For each case it prints the differential peak-to-peak over the last 100 us of reset and the time from release until both outputs stay within 15 mV of vcm.

Each input node is tied to the opposite output by a chain of ten pseudo-resistor elements that carries the whole gate current of its input device, so the input node needs no sink, no replica and no thick-oxide device. The input nodes therefore sit about 45 to 95 mV above the outputs, and every bench that settles the amplifier refuses a state in which the stage-1 tail keeps less than 100 mV (doc/attempts/input_node_chain.md). The Miller capacitors are 7.5 pF with 1.1 um nulling devices, which holds the output noise above the band to within 3 dB of the noise in it (doc/failures.md, closed-loop shelf). While rst is high, stage 2 runs at 1.4 uA a side, because the reset-mode loop crosses over at a few hundred kHz, where stage 2 at 0.6 uA slews too slowly and the loop would fall into a relaxation cycle (doc/failures.md, relaxation cycle in reset).

## Key parameters

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 0 to 70 C |
| Closed-loop gain | Cin/Cf = 10 (20 dB) |
| Input and output common mode | 0.45 V (vcm) |
| Load | 1 pF per output |
| Bias reference | 100 nA into iref |
| Devices | sg13_lv MOS, cap_cmim, rhigh in the DDA and the reset path |

## Signal interface

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | sensor inputs, DC-free, coupled through Cin |
| outp, outn | output | differential output around vcm, (outp - outn) = 10 (inp - inn) in band |
| vcm | input | common-mode reference, 0.45 V |
| iref | input | 100 nA bias current into the pin |
| rst | input | reset, active high, bridges Cf and the pseudo-resistor with a switch and 1 MOhm, and switches in more of stage 2 |
| vdd, vss | supply | 1.2 V nominal, ground |

## Blocks

| File | Contents |
|---|---|
| cir/telota.spice | top cell: Cin (ten 200 fF units a side), Cf, two telota_pr, telota_core, telota_bias and the estimated wire loads. telota_loop keeps the OTA outputs apart from the outputs, so that a bench can break both loops there. |
| cir/telota_core.spice | stage 1, stage 2 and the DDA wired together, with rst for the stage-2 boost |
| cir/telota_stage1.spice | PMOS pair (45 um x 1.5 um, 1.4 uA a side), PMOS tail, NMOS loads driven wholly by cmc, and a small tail bypass on vcm into d1 |
| cir/telota_stage2.spice | NMOS common source at 0.6 uA, PMOS loads, 7.5 pF Miller capacitors with the MOS nulling resistor between Cc and d1, and a further 0.8 uA of both switched in while rst is high |
| cir/telota_cmfb.spice | two PMOS pairs on split tails of 0.4 uA with 0.78 MOhm (tt) rhigh degeneration, sense drains into a four-finger cmc diode, reference drains to vss |
| cir/telota_bias.spice | iref mirror, vbp diode, vrz replica stack, the element sink line (vpr) and the element source line (vsource) shared by both chains |
| cir/telota_pr.spice | ten back-to-back pseudo-resistor elements with level-shifted gates, and the reset switch |

Stage 1 takes vcm as a port for its tail bypass. The bypass carries the tail current into d1 whenever the pair's gates rise well above vcm, which turns stage 2 on when the outputs stick at vdd. While the input nodes sit near vcm it takes a few nA (doc/failures.md).

## Layout

The OTA core with its CMFB is drawn as one flat cell, telota_core, by layout/telota_core.py from the kit's PCells (library SG13_dev). The script reads W, L and ng of every device from cir/ when it runs, so a change of size needs no edit of the script. Every finger is placed as a PCell of its own, and the finger counts of each row follow from ng.

![telota_core](doc/telota_core.png)

| Rows, from the bottom | Contents |
|---|---|
| four NMOS rows | the stage-1 loads, the cmc diode, M5 and its reset boost as one family of 1 um by 8 um fingers, with the nulling devices, the boost gate switches and the rst inverters at the ends of the shortest row |
| four PMOS rows | the vbp family (tail, stage-2 loads, their reset boost and the four DDA tails) in one merged NWell on vdd, with the boost gate switches and the rst inverters at the ends of the shortest row |
| pair row | the input pair and the tail bypass in their well on tail, with the DDA's p half on its left and the mirrored n half on its right, each DDA device in the well of its own source |
| top | the two Miller capacitors with the four rhigh pieces between them |

Every device of a family is mirror-symmetric about the centre of its row, and the p and n devices of each pair (XM3p and XM3n, for example) share their rows. The input pair lies in one row in common-centroid order with a dummy at each end. An odd finger count has no common centroid in a full row, so the middle slot holds a dummy as well. The four DDA tails sit together at the centre of one row. Dummies are tied to vss or vdd, except those of the pair, which lie wholly on tail because p+ at vdd would be forward biased into the tail well. Each rhigh piece is drawn as straight bars in series, because Magic counts the bends of a bent resistor as length (doc/failures.md).

Every drain and gate is brought up to Metal2 and goes on a vertical stub to its net's Metal3 track, in the channel below its row for drains and above it for gates. Sources on the well or substrate net and the dummies join the row's tap strip on Metal1, so every part of each active area lies within a few um of a tie. Nets that reach more than one channel run on vertical Metal4 trunks, with the p nets on the left of the block and the n nets on the right. The ports are labelled as text on Metal4 or Metal3.

| Figure (signoff/telota_core.toml) | Value |
|---|---|
| DRC, kit's deck | no errors |
| LVS | match |
| Planted fault pair_dummy_on_signal | caught by LVS |

<!-- area start -->
The drawn core covers 41,585 um2 (telota_core.area_um2, `signoff run signoff/telota_core.toml` at commit e05725e).
<!-- area end -->

The kit's density rules run only on a cell marked as a finished tile (density = true), so they are not judged on the core. The latch-up rules LU.a and LU.b run and pass.

## Use

The project needs `signoff`, the machine's sign-off command, with ngspice and the IHP SG13G2 kit under $PDK_ROOT. The benches run at typical with

    make sim

and the whole check (pytest, then `signoff run` on each configuration in signoff/) with the command that CI runs,

    make test

The input nodes carry pA of gate current through gigaohm pseudo-resistors, which Newton and gmin stepping do not resolve from a cold start. Every bench that needs a settled operating point (closed, loop_dm, loop_cm, noise and the model bench's closed loops) therefore settles the input nodes by a 500 ms transient (`optran`) with both outputs held at vcm through 1 Ohm (benches/hold.inc), then starts Newton, with gmin stepping behind it, from every pA node of that state with the outputs released (benches/hold_release.inc, with the seeds written by `python3 -m telota.seeds`). The truncation-error bound trtol = 1 is set once in the `[spice]` table of signoff/telota.toml. The held settle takes half the time of a free one, and the closed bench's figures agree with the free 500 ms settle within 0.8 mV of input-node shift, 0.01 Hz of f_low and 0.1 kHz of f_high at every corner (doc/failures.md). The closed bench then refuses a drift of either input node over 2 mV in the 50 ms that follow the operating point. A transient can only settle into a stable state, while Newton finds the balanced point of a loop of either sign, so a common-mode or differential loop that is not stable still gets a margin, and a negative one. doc/op_study.md, written by `make opstudy`, compares the operating points of each path with the state after a 600 ms settle.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

Other targets:

| Target | Action |
|---|---|
| make ispec | Ispec and n of sg13_lv nmos and pmos at tt, ss and ff by the fit of the whole ACM curve and by the asymptote crossing, with their difference, plus gate current per um and flicker density, into build/ispec/CORNER.json (doc/sizing.md) |
| make size CORNER=tt | W, L and IC of every device from the adopted targets (finger families, IC targets and fixed sizes, each with its reason) as SPICE lines; tests/test_size.py compares them with cir/ and lists the two departures |
| make devices | doc/devices_tt.csv, gm/ID of every core device from the ACM relation against the simulated operating point of the closed bench at tt |
| make sim CORNER=ss TEMP=0 VDD=1.08 | every bench at one corner through `signoff sim`, reporting each and failing at the end if any failed |
| make pr CORNER=ff | the pseudo-resistor block bench (about 2.5 minutes a corner) |
| make layout | the core's GDS, build/gds/telota_core.gds (built in CI, never committed) |
| make layout-png | the picture doc/telota_core.png |
| make lvs | the GDS, then `signoff run signoff/telota_core.toml --only lvs` |
| make crossings | the shortest benches at the crossings of the supply and temperature ranges, written to doc/crossings.md |
| make model | the Verilog-A model of the core, model/telota_ota.va, compiled by OpenVAF into build/telota_ota.osdi, which every sign-off simulation loads (`make test` builds it first) |
| make linearity | THD against output amplitude up to 1 Vpp at the three corners with the model, written to doc/linearity.md (about 10 minutes a corner, outside CI) |
| make datasheet SOURCE=DIR | doc/datasheet.md and the README's result table from DIR/build/signoff (default the checkout itself); DATASHEET_FLAGS=--without-devices leaves the device table out while doc/devices_tt.csv is not written, and says so |
| make plots RUNS="DIR ..." | the datasheet's plots in doc/, from the benches' data in the run folders given, searched in order (needs matplotlib, outside CI) |


## Planted faults

Each fault is a patch in tests/faults that the sign-off applies to a copy of the project before it rebuilds the core's layout and reruns the named row at every corner.

| Fault | Slip | Caught by |
|---|---|---|
| cmfb_polarity | the DDA's sense and reference inputs exchanged, so the common-mode loop turns positive | pm_cm (loop_cm) at tt and ff; open at ss (signoff/pending) |
| miller_cap_area | both Miller capacitors drawn with 20 um sides (0.6 pF, a twelfth of their area), which moves the model's fitted poles | pm_cm (loop_cm) |
| pair_dummy_on_signal | the last dummy of the input pair wired as a finger of XM1p | LVS of telota_core |

On a patched copy at commit 1f66fa0, `signoff sim signoff/telota.toml loop_cm --corner tt` gave pm_cm = -66.5 deg under cmfb_polarity (115.1 deg without it). In the CI run at commit c7861c0 the fault gave pm_cm = -80.1 deg at tt and -75.9 deg at ff, while at ss its Newton release from the held state ended in NaN, so the row had no value there and the sign-off counts no catch; signoff/pending lists it. miller_cap_area is the Miller-node fault whose core the model bench still fits, and doc/failures.md gives its model figures with and without it at every corner.

## Documents

doc/design_review.rst holds the review of the plan and doc/failures.md the design failures met. doc/sizing.md describes the sizing flow and the two Ispec constructions, doc/model.md the Verilog-A model and its bench, and doc/linearity.md the model's THD against amplitude.

doc/datasheet.md is the datasheet, written from the last sign-off runs by `make datasheet`, with the plots of `make plots` beside it.
