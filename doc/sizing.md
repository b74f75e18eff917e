# Sizing

Every transistor of telota is sized from its inversion coefficient IC = ID/Ispec, where Ispec = Ispec_sq W/L, and its transconductance follows from the ACM relation gm/ID = 2/(n Ut (sqrt(1+IC)+1)). Ispec_sq and n are taken from a 10 um by 10 um sg13_lv device of each type at each corner (`make ispec`), and `make size` turns the adopted targets of every device into the W, L and ng that cir/ holds. The device table (`make devices`) checks the relation against the simulated operating point of the core.

## Specific current

`make ispec` sweeps the gate of the 10 um by 10 um nmos and pmos at |VDS| = 0.6 V at tt, ss and ff, and forms gm/ID against ID. Two constructions are made on that curve.

- The fit adjusts n and Ispec of the whole ACM curve between 35 % and 95 % of the measured plateau (IC of about 0.2 to 20). Its weak-inversion plateau 1/(n Ut) and strong-inversion asymptote 2/(n Ut sqrt(IC)) cross at exactly 4 Ispec.
- The crossing construction follows "Characterization of 28 nm FDSOI MOS and Application to the Design of a Low-Power 2.4 GHz LNA" (section 2.2.2 and Appendix 1). The measured plateau is taken as the weak-inversion asymptote, and a line of slope -1/2 in log-log is lowered in current until it meets the curve. A quarter of the current where that line crosses the plateau is Ispec, which is the ACM normalisation of the thesis's specific current.

| Corner | Device | Fit Ispec_sq (nA) | Fit n | Crossing Ispec_sq (nA) | Plateau n | Crossing against fit | Touch IC |
|---|---|---|---|---|---|---|---|
| tt | nmos | 199.19 | 1.198 | 165.27 | 1.188 | -17.0 % | 167 |
| tt | pmos | 46.12 | 1.189 | 36.45 | 1.211 | -21.0 % | 107 |
| ss | nmos | 188.80 | 1.198 | 159.24 | 1.188 | -15.7 % | 180 |
| ss | pmos | 40.85 | 1.185 | 32.85 | 1.194 | -19.6 % | 141 |
| ff | nmos | 207.30 | 1.200 | 169.92 | 1.191 | -18.0 % | 152 |
| ff | pmos | 55.26 | 1.200 | 42.89 | 1.233 | -22.4 % | 82 |

The touch IC is where the line meets the curve, on the fit's Ispec.

Sizing uses the fit. An ACM curve approaches its strong-inversion asymptote from below and meets it only at infinite IC, so a line lowered until it touches the curve lies below the true asymptote. At a touch point of IC N the construction reads 4N/(sqrt(1+N)+1)^2 of Ispec, which is 0.86 at IC 167 and 0.82 at IC 107. Mobility reduction bends the simulated curve below slope -1/2 at about those currents, and that is where the line touches, so the construction lands 16 % to 22 % low. With the fit, gm/ID of the ACM relation agrees with the simulated core within 2.4 % at tt, while the crossing Ispec and the plateau n give errors of up to 8.3 % on the same devices.

## Targets

`make size CORNER=tt` reads build/ispec/tt.json and prints one SPICE line per device, block by block, each with its IC at that corner and its reason. The targets are of three kinds.

- Members of a family are whole numbers of the family's finger, and carry the finger's current and IC.
- A device with its own IC target takes W = L ID/(IC Ispec_sq), rounded to whole fingers of its unit width.
- A device whose size is set by leakage, matching or a resistance (the element sinks, the pseudo-resistor element halves, the stacks of the bias lines, the reset switch and the rhigh pieces) keeps its size, and its reason is printed.

| Family | Finger | Current per finger | IC at tt | Members |
|---|---|---|---|---|
| vbp unit | pmos 8 um x 4 um | 0.1 uA | 1.08 | bias diode and vrz current, stage-1 tail (28), stage-2 loads (6 each), DDA tails (4 each) |
| nmos load unit | nmos 1 um x 8 um | 0.2 uA | 8.0 | stage-1 loads (7 each), cmc diode (4), stage-2 M5 (3 each) |
| iref unit | nmos 2 um x 4 um | 0.1 uA | 1.0 | reference mirror and its cascodes |

| Device | Current | IC target | L | Finger |
|---|---|---|---|---|
| input pair XM1p, XM1n | 1.4 uA | 1.0 | 1.5 um | 9 um, five fingers |
| DDA pairs XMsp, XMrp, XMsn, XMrn | 0.4 uA | 0.11 | 1 um | 10 um |
| vrz top diode XM5 (bias) | 0.1 uA | 2 | 4 um | 1 um |
| vrz bottom diode XM6 (bias) | 0.1 uA | that of M5 | 8 um | 0.1 um grid |
| nulling resistor XMzp, XMzn | none | forward IC of the top diode | 2 um | 0.1 um grid, for 1.6/gm5 in triode |

The sizes are drawn at tt. At ss the same targets ask six fingers for the input pair and nine for each DDA device, and at ff four and seven, because the pmos Ispec_sq moves by -11 % and +20 %.

The pair runs at 1.4 uA a side and stage 2 at 0.6 uA a side, which brings the supply current under the 6 uA stretch row (doc/attempts/supply.md). The nulling resistor's target is 1.6/gm5 on the triode estimate, below the plan's 2.5/gm5, and the Miller capacitors are 7.5 pF against the plan's 3 pF. Together they lower the closed-loop shelf above the band as far as the reset-mode margin allows (doc/failures.md, closed-loop shelf). The target gives 1.1 um at 161 kOhm on the estimate (the first 0.7 um device read 307 kOhm, 3.9/gm5, at 0.8 uA).

One device in cir/ departs from what the targets give at tt, and tests/test_size.py lists it with its reason. The vrz bottom diode is 0.4 um wide, which runs it at IC 10 while M5 runs at IC 8.

## Device table

`make devices` runs the closed bench at tt on the schematic through `signoff sim`, then reruns its deck whole with one more operating point at its end, which Newton reaches from the same held state, and prints the operating point of every transistor of stage 1, stage 2 and the DDA. The run is refused unless both outputs lie within 30 mV of vcm and the outputs and input-node shift agree with the bench's own within 1 mV. The table goes to doc/devices_tt.csv. The script stops on the present benches: the closed bench's tail check and the held settle's nodesets name the extracted core's flat nets (xdut.xcore.x1_tail, xdut.xcore.x2_gxp), which a run on the schematic does not have, so ngspice refuses the deck. The table it last wrote was of the 6 pF drawing, before the 7.5 pF Miller capacitors and the reset boost, so it is withdrawn and the datasheet leaves the device table out.

| Column | Contents |
|---|---|
| device, block | instance name and subcircuit in cir/ |
| w_um, l_um, ng | geometry in cir/ |
| id_na | simulated drain current |
| ic | id over Ispec_sq W/L of the tt fit |
| gmid_acm | the ACM relation at that IC with the fitted n, 1/V |
| gmid_sim | simulated gm over id, 1/V |
| error_pct | gmid_acm against gmid_sim |
| note | the cause where the error exceeds 10 % |

At tt every error lies within 2.4 %, the largest on the tail bypass (-2.4 %), the stage-1 loads and the cmc diode (+2.1 %). The DDA devices (L = 1 um) stay within 1.7 % because they run at IC 0.11, where Ispec barely matters. The nulling resistors carry no DC current, so their row gives the simulated triode resistance in place of gm/ID.
