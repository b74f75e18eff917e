# Gate-current sinks on sg13_lv

The input nodes' gate-current sinks, their replica and the pseudo-resistor's element sinks are sg13_hv_nmos in the adopted design. An sg13_lv_nmos 6u/10u carries 514 pA at Vgs = 0 at tt and 7.6 nA at ff, so an lv sink must run at negative Vgs from a source rail below its gate. The attempts below were made in scratch clones and none is merged. Figures are from `signoff sim signoff/telota.toml BENCH --corner CORNER` on the extracted core unless a line says otherwise.

## Measured facts

| Fact | Value |
|---|---|
| Gate current of the extracted pair device against the schematic device | 18 % less (1.47 against 1.79 pA per 9 um finger at tt), because extracted fingers carry `pre_layout=0` |
| Gate current of the pair device against its drain voltage, tt, Vg 0.45 V | 6.1 pA at Vd 0.1 V, 11.4 pA at 0.45 V |
| lv NMOS at Vgs = 0, Vds = 0.2 V, ff | 422 pA at 1u/40u, 278 pA at 0.5u/40u, 258 pA at 0.3u/40u |
| lv NMOS Vgs at nA, ss to ff | 0.24 V to 0.10 V |
| Replica to extracted pair gate current, tt / ss / ff | 10 x 4.5u/1.5u stack 1.68 / 1.38 / 2.65; 2 x 4u/10u stack 0.83 / 0.90 / 0.97; one 3u/10u 0.27 / 0.31 / 0.29; one 9u/30u 2.5 / 2.9 / 2.7 |

## Attempt 1: rail pulled down by an NMOS common-source stage

The rail vlk was driven by an NMOS common-source stage with its source on zbottom, the foot of the vrz stack. vlk cannot go below that node (about 0.3 V), so the operating point landed with vlk at 0.299 V and the sense current at 0.04 of the replica's.

## Attempt 2: PMOS common-source stage under a PMOS diode

The replica's gate node sat at 0.6 V at tt and 0.85 V at ff. At ff the replica's gate-drain voltage of 0.6 V cut its gate current to 0.08 of the input device's, and the operating point did not settle.

## Attempt 3: replica loop on a lifted rail

A replica (one 3.75u/10u lv PMOS at the pair's current per square, its gate held at vcm by a loop) sets the rail vlk so that a three-device lv sense stack (4u/10u each, gates on vss) carries the replica's gate current, and each input node's sink (lv 4u/10u, gate on vss, source on vlk) copies it. telota_bias gained a vcm port, and the chain grew to 12 elements.

| Figure | tt | ss | ff |
|---|---|---|---|
| Settled shift p / n, mismatch bench, nominal | -24.0 / -23.9 mV | -22.1 mV (from zero, 400 ms) | +8.0 / +7.7 mV |
| Residual current, settled | -0.82 pA | | -1.15 pA |
| Closed operating point | -24.3 mV, residual -0.84 pA | no operating point | +8.0 mV (shorter element source) |
| vlk | 0.112 V | 0.059 V | 0.198 V |
| Chain resistance, pr bench | 17.4 GOhm | no value after 30 minutes | 11.98 GOhm, under the 12 GOhm budget |

The shift is far smaller than with the hv sinks (-30, -13 and -86 mV). It failed on two counts. At ss every operating point failed: when vpr comes up (about 77 us), the element sinks switch on before the element source line has come down, every element's gate falls to 0 V, and the transient stops with "timestep too small". A four times stronger source line and a shorter element source moved the failure but did not remove it, and loop_dm at tt then lost its reset-mode operating point. At ff the sense stack's gate-drain tunnelling gives a floor of 2.4 pA that vlk cannot lower, against a replica current of 5.05 pA, so a wider stack (for a higher vlk at ss) would break ff.

## Element sinks

The element sinks carry 0.21 nA, below the lv NMOS's leakage at Vgs = 0 at ff, and their drains (the element gates) swing down to about 0.14 V at full output swing, so their source cannot be lifted. A series stack of about four 0.5u/10u per element at 0.55 nA or more, with a follower-fed reference, was estimated and not built.

## Outcome

The hv sinks stay. The deviation is listed in signoff/pending (input_node) with these figures. The replica loop of attempt 3 is the starting point if the power-up of the element source line is made safe, for example by feeding it from a fast copy of vbp or clamping each element gate to its middle node.
