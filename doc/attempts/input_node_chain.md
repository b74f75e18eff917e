# Input node: the sink-free chain

Each input node (xp, xn) is tied to the opposite output by a chain of ten pseudo-resistor elements, and the chain carries the whole gate current of its input device. No sink, no replica and no vlk line remain, and every MOS device of telota_pr and telota_bias is sg13_lv. The input nodes therefore sit above the outputs by the chain's drop, about Ig R, which lifts the pair's gates and its tail node. The stage-1 tail keeps 187 mV of drain-source voltage at ss and 296 mV at the ff, 1.08 V, 70 C crossing with the settled shift.

## Circuit

An element is a back-to-back pair in its own well at m, whose gate g is held below m by a follower (XM3) and two level-shift diodes (XM6, XM7), so that its saturation current I0 follows I9^2/I3 of the translinear loop. The chain has R = 2 N Ut / I0 and carries at most I0. From the pr bench's drops, I0 is about 32 pA at ss, 38 pA at tt and 55 pA at ff, against an in-circuit gate current of 6.3 pA at tt, so the elements run at a small fraction of their range and the drop stays close to Ig R.

| Cell | Device | Size | Reason |
|---|---|---|---|
| telota_pr_element | XM1, XM2 | 0.3u/2.2u | element halves, one narrow finger for little gate-bulk area on m, long so that I0 moves little with temperature |
| telota_pr_element | XM3 | 0.3u/1.8u, 1 nA | follower, sets I0 through 1/I3 |
| telota_pr_element | XM6, XM7 | 1.2u/1.3u ng=4, 1 nA | level-shift diodes, four loop fingers, set I0 through I9 squared |
| telota_pr_element | XM8 | 2u/10u, 2 nA | follower and diode source, mirrored from vsource |
| telota_pr_element | XM9, XM10 | two 0.3u/40u in series, 1 nA | element sink from vpr |
| telota_pr | XM4, XR1 | unchanged | reset switch and 1 MOhm rhigh path |
| telota_bias | XM9, XM10 | two 0.9u/40u ng=3 in series | vpr diode, three element sinks fed 3.1 nA from the vbp copy |
| telota_bias | XM11 | 1u/10u | vsource diode for the element sources of both chains |
| telota_bias | XM12, XM13 | two 0.3u/40u in series, 1 nA | one element sink feeding XM11 |

The element sinks run at 1 nA on a 0.3u/80u stack. An lv NMOS of that size leaks 0.13 nA at Vgs = 0 at ff, so its mirror from the vpr diode carries 7 % more than the diode at ff, 1 nA and 0.14 V of drain (against 54 % more at 0.2 nA), and within 1.5 % of it at tt and ss (hand deck of the stack as diode and mirror). The element gates, which are the sinks' drains, swing down to about 0.14 V at full output swing, so the sinks keep their source on vss. The bias current per element rose from 0.21 to 1 nA, and the level-shift diodes were resized for the same I0.

The element sources of both chains hang on one diode in telota_bias. A diode of each chain's own moved the y and g nodes of all ten elements of that chain together, and that noise reached the input node through the gate-bulk area of the halves (48 of 61.9 nV/rtHz of pseudo-resistor noise at ff, doc/failures.md). Shared by both chains it is common mode and cancels. The halves went back to one narrow finger for the same reason.

| Subcircuit | Ports |
|---|---|
| telota_pr | a b rst vpr vsource vdd vss |
| telota_bias | iref vbp vrz vpr vsource vdd vss |

The benches follow the new ports (benches/pr_hd3.sp, benches/olgain.sp, telota/model.py's decks, benches/seeds.inc and benches/nodeset.inc for ten elements). The shift checks of 150 mV in the closed, mismatch and held-operating-point decks gave way to the quantity they stood for: each of those decks now refuses a state in which the stage-1 tail has less than 100 mV of drain-source voltage. The closed bench prints tail_vds_mv = 1000 (v(vdd) - v(xdut.xcore.x1_tail)), under the tail's net name in the extracted core, and shift_n_mv. The mismatch bench prints the tail voltage and each chain's current (i_chain_p_pa, i_chain_n_pa), which is the gate current of its side since no sink is left. The pr bench lost its sink and replica probes and allows 5 % between the vpr diode and its feed, because the lv sinks' gates take 1.4 % of it at ff.

## Results

All runs are on the extracted core, with telota_pr and telota_bias from the schematic, on the circuit of commit ccf506a. The crossing column is ff at 1.08 V and 70 C. The pr bench drives its chain with the gate current of an input device held at vcm and 0.35 V of drain, which is 1.5 to 2.5 times what the pair sources in the amplifier, so its shift and its resistance read high against the closed bench.

| Figure | tt | ss | ff | ff, 1.08 V, 70 C | Sink design, tt / ss / ff | Command |
|---|---|---|---|---|---|---|
| closed.shift_mv, shift_n_mv | 85.5, 85.4 | 46.3, 46.6 | 92.4, 92.3 | 87.5, 87.5 | -30.9 / -12.1 / -86.4 | `signoff sim signoff/telota.toml closed --corner tt` (ss, ff; `--corner ff --at vdd=1.08 --at temp=70`) |
| closed.tail_vds_mv | 335.2 | 187.3 | 531.5 | 296.2 | - / 246.9 / - (468.7 at the crossing) | same |
| closed.f_low_hz | 52.4 | 47.0 | 68.1 | 72.5 | 38.7 / 41.4 / 51.3 | same |
| closed.f_high_hz | 124.1 k | 123.5 k | 122.6 k | 121.7 k | 126.2 k / 124.6 k / 124.4 k | same |
| mismatch, nominal: shift_p_mv, shift_n_mv | 86.6, 86.5 | 45.5, 45.5 | 92.2, 92.2 | | | `signoff sim signoff/telota.toml mismatch --corner ss --samples 0` (ff; tt from the 30-sample run) |
| mismatch, nominal: i_chain_p_pa, i_chain_n_pa | 6.31, 6.31 | 3.11, 3.11 | 8.59, 8.59 | | | same |
| mismatch, nominal: tail_vds_mv | 334.1 | 188.2 | 531.6 | | | same |
| mismatch, nominal: cm_err_mv | 1.15 | 2.67 | 0.12 | | 0.18 / 0.85 / 0.70 | same |
| pr.r_pr_gohm | 14.69 | 15.00 | 12.59 | | 20.24 / - / 16.03 | `signoff sim signoff/telota.toml pr --corner tt` (ss, ff) |
| pr.f_low_hz | 54.2 | 53.1 | 63.2 | | 39.3 / - / 49.6 | same |
| pr.hd3_out_db (row pr_hd3 at ff, at most -66) | -74.9 | -74.1 | -79.5 | | -73.9 / - / -76.7 | same |
| pr.shift_mv at pr.ig_input_pa | 130.7 at 9.37 pA | 56.4 at 3.84 pA | 264.0 at 23.24 pA | | | same |
| pr.idd_two_pr_na, pr.idd_bias_na | 40.0, 206.4 | 38.4, 204.4 | 44.9, 208.9 | | 12.1, 208.9 at tt | same |
| noise.vn_10k_nv | 76.65 | 69.54 | 93.68 | | 78.27 / 70.56 / 96.71 | `signoff sim signoff/telota.toml noise --corner tt` (ss, ff) |
| noise shares: pair, loads, tail, stage2, pr, sources | 65.95, 31.41, 5.86, 2.87, 21.47, 5.75 | 60.30, 29.01, 4.06, 2.49, 17.45, 5.49 | 81.71, 34.75, 6.69, 3.56, 28.17, 6.15 | | ff: pair 80.4, pr and sinks 52.5, loads 34.3 | same |
| startup.t_settle_us, ramp and outputs held at vdd | 21.06, 22.58 | 25.94, 26.05 | 14.44, 22.42 | | 22.65 / 26.22 / 22.4 | `signoff sim signoff/telota.toml startup --corner tt` (ss, ff) |
| supply.idd_ua | 6.715 | | | | 6.69 | `signoff sim signoff/telota.toml supply --corner tt` |
| mismatch.vos_mv, 30 samples | worst 13.27 (sample 26), mean 6.25, sigma 4.11 | | | | worst 28.09 | `signoff sim signoff/telota.toml mismatch --corner tt -j 2` |
| mismatch.cm_err_mv, 30 samples | worst 11.21 (sample 20), mean 3.71, sigma 3.45 | | | | worst 12.29 | same |
| mismatch, 30 samples: shift_p_mv, shift_n_mv | 75.9 to 99.0, 79.2 to 99.7 | | | | -24 to -51 | same |
| mismatch, 30 samples: shift_p_mv - shift_n_mv | mean -2.4, sigma 6.8, -12.4 to 10.5 | | | | | same |
| mismatch, 30 samples: i_chain_p_pa, i_chain_n_pa | 5.40 to 6.88, 5.48 to 6.88, difference sigma 0.071 | | | | | same |
| mismatch, 30 samples: tail_vds_mv | 320.3 to 345.8 | | | | | same |

Every operating point was reached at every corner and at the crossing. In the 30-sample run, sample 25 was refused by the bench's 0.1 mV drift check (0.117 mV), so signoff gives the rows offset and cm_error no value, and a full sign-off of this branch would fail the binding cm_error row for that reason alone. Its printed figures (vos 2.22 mV, cm_err 7.25 mV) are within the ranges above, and runs of it to 900 ms show a wander of the output difference without a trend (doc/failures.md, differential wander). The tt nominal of the 30-sample run gave idd_avg 6.706 uA.

## Reading the figures

The shift is 85 to 92 mV at tt, ff and the crossing and 46 mV at ss, far below the 0.1 to 0.3 V that the block bench suggests. In the amplifier the chain carries 6.3 pA at tt and 8.6 pA at ff, against 9.4 and 23.2 pA from the pr bench's input device. The extracted fingers leak about 18 % less, and the pair's gate current falls as the gate rises above the drain, which is what the shift itself does (gate near 0.54 V, d1 near 0.27 V). The tail keeps 187 mV at ss, 60 mV less than with the sinks, and 296 mV at the crossing, 173 mV less. Both are well above the 100 mV at which the decks now refuse a state.

The lower band edge rises with the chain's lower resistance, to 68 Hz at ff and 72.5 Hz at the crossing, under the 75 Hz target with little margin. The noise improves at every corner because the sinks' shot noise is gone and the shared source line is common mode. The pseudo-resistor share at ff is 28.2 nV/rtHz against 52.5 for chains and sinks in the last breakdown recorded with the sinks (doc/attempts/noise_10k.md).

The offset over 30 samples falls from 28.1 to 13.3 mV worst, but the stretch row (10 mV) is still missed. The two chains' currents differ by 0.07 pA sigma, which gives only 1 mV across 14.7 GOhm. The spread comes from the chains' resistance mismatch times the drop (sigma 6.8 mV of shift difference), mostly from the threshold mismatch of the follower and the element halves, which are kept narrow for noise. In a single-chain .noise deck at ff with 8.6 pA of gate current, a follower of two 0.3u/3.6u fingers with level-shift diodes of eight 0.3u/2.6u fingers (four times the gate area each, so half the threshold sigma) raised the chain's noise current at the input node from 2.26 to 2.97 fA/rtHz, about 37 against 28 nV/rtHz of pseudo-resistor share at ff. The larger diodes alone left it at 2.28 fA/rtHz and cut the per-element threshold spread by about a tenth, which is the cheaper next step.

The stage-1 tail bypass (gate on vcm) sees the pair's gates 85 to 92 mV above vcm and so carries more of the tail current than with the sinks. Its noise falls in the tail group (5.9 nV/rtHz at tt, 6.7 at ff). The chains and their bias draw 40 nA at tt (two chains) plus 1 nA for the shared source diode, well under 0.1 uA, and the supply current rises from 6.69 to 6.715 uA. The supply stretch row (6 uA) stays missed.

Not run for this record: loop_dm, loop_cm, thd, olgain and the model bench, the crossings other than ff at 1.08 V and 70 C, full-scale DC input, and a full `signoff run`.
