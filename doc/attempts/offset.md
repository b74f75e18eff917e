# Output offset: the chains' resistance mismatch

The stretch row offset asks for an untrimmed differential output offset of at most 10 mV over the 30 settled mismatch samples at tt, chop = 0. In DC each input node sits above the opposite output by its chain's drop (xp = outn + shift_p, xn = outp + shift_n), so

    outp - outn = (shift_p - shift_n) - (xp - xn)

where xp - xn is the OTA's own input offset. The drop difference splits into the gate-current mismatch of the pair times the chain's resistance and the rest, which is the resistance mismatch of the two chains times the gate current. Each term below is taken per sample from the figures that the mismatch bench prints:

| Term | Taken as |
|---|---|
| drop difference | shift_p_mv - shift_n_mv |
| current part | (i_chain_p_pa - i_chain_n_pa) R, with R the nominal run's drop over its current (13.72 GOhm on the first cut) |
| resistance part | drop difference less the current part |
| OTA part | diff_end - drop difference, which is -(xp - xn) |

vos_mv is the magnitude of diff_end. Every figure on this page comes from `signoff sim signoff/telota.toml mismatch --corner tt -j 2` on the named circuit, with the extracted core and the schematic pseudo-resistors and bias, unless another command is named.

## Breakdown on the first cut

On commit 213b0e2 the worst sample reads 12.94 mV (sample 19), with a mean of 6.24 mV and a sigma of 3.70 mV over the 29 accepted samples. Sample 16 is refused by the bench's drift check (0.156 mV over the last 50 ms against 0.1 mV), so signoff gives the rows offset and cm_error no value. Its printed figures are kept in the table, marked, and left out of every statistic.

The resistance part dominates: 6.70 mV rms against 0.98 mV for the current part and 0.61 mV for the OTA's own offset. It has the sign of the output offset in every sample above 5 mV and makes up 63 to 118 % of it in the ten largest. The drops are taken at the settled state, where the two chains carry 5.4 to 6.9 pA.

| Sample | outp - outn | shift_p - shift_n | (i_p - i_n) R | resistance part | OTA part | outp - outn, attempt 2 | resistance part, attempt 2 |
|---|---|---|---|---|---|---|---|
| 1 | 3.63 | 3.59 | 0.44 | 3.15 | 0.04 | -1.48 | -2.08 |
| 2 | -6.35 | -6.74 | -0.23 | -6.51 | 0.39 | -11.31 | -11.65 |
| 3 | 1.76 | 1.41 | 0.33 | 1.08 | 0.36 | 3.01 | 2.35 |
| 4 | -7.79 | -8.29 | 0.71 | -9.00 | 0.50 | -5.61 | -6.88 |
| 5 | 7.71 | 7.41 | -0.16 | 7.57 | 0.30 | 5.79 | 5.67 |
| 6 | -11.59 | -11.44 | 0.11 | -11.55 | -0.15 | -4.03 | -3.91 |
| 7 | 3.21 | 2.92 | 1.37 | 1.55 | 0.29 | -1.23 | -3.11 |
| 8 | 2.38 | 1.87 | 0.90 | 0.96 | 0.52 | -0.50 | -1.95 |
| 9 | 2.45 | 2.45 | -0.06 | 2.51 | 0.00 | 4.21 | 4.94 |
| 10 | -11.60 | -10.78 | -1.36 | -9.41 | -0.82 | -6.86 | -5.01 |
| 11 | -4.41 | -3.71 | -1.18 | -2.53 | -0.71 | -3.06 | -1.06 |
| 12 | -10.60 | -11.18 | 0.99 | -12.17 | 0.58 | -0.81 | -2.66 |
| 13 | -7.92 | -7.41 | -1.08 | -6.34 | -0.50 | 1.28 | 2.93 |
| 14 | 9.80 | 9.47 | 1.26 | 8.20 | 0.34 | 0.66 | -1.12 |
| 15 | -5.48 | -6.36 | -0.23 | -6.13 | 0.89 | -2.78 | -3.46 |
| 16 | -7.62 (refused) | -7.75 | -0.45 | -7.30 | 0.13 | -5.55 | -5.28 |
| 17 | -1.98 | -1.16 | -1.70 | 0.54 | -0.82 | -4.64 | -1.93 |
| 18 | 9.60 | 9.49 | 0.46 | 9.02 | 0.11 | 11.73 | 11.16 |
| 19 | -12.94 | -12.62 | -0.21 | -12.41 | -0.32 | -10.33 | -9.75 |
| 20 | -4.81 | -4.16 | -0.74 | -3.42 | -0.66 | -7.57 | -6.77 |
| 21 | -4.30 | -4.83 | 1.13 | -5.96 | 0.53 | 4.06 | 2.41 |
| 22 | 1.34 | 2.06 | -1.05 | 3.11 | -0.71 | -4.37 | -2.35 |
| 23 | -7.53 | -7.65 | 1.22 | -8.87 | 0.12 | -5.89 | -7.30 |
| 24 | 9.30 | 7.90 | 1.59 | 6.31 | 1.40 | 6.71 | 3.60 |
| 25 | 1.66 | 1.75 | -0.49 | 2.24 | -0.09 | 2.64 (refused) | 3.09 |
| 26 | -12.85 | -12.42 | -1.69 | -10.73 | -0.42 | -12.24 | -9.96 |
| 27 | -2.30 | -1.72 | -0.02 | -1.70 | -0.58 | -2.04 | -1.47 |
| 28 | 4.27 | 3.47 | 0.94 | 2.53 | 0.80 | -2.22 | -4.05 |
| 29 | 2.66 | 2.72 | 0.25 | 2.47 | -0.06 | 2.35 | 2.19 |
| 30 | -8.77 | -7.31 | -1.77 | -5.54 | -1.46 | -6.21 | -2.99 |

## Spread of one chain by device group

A scratch deck held one chain at tt with 6.3 pA into its input end and the output end at 0.45 V, and read the drop by operating point over 40 mismatch seeds, with mismatch switched on (mm_ok) in one group of element devices at a time and off in telota_bias. The relative sigma of the drop is the chain's resistance spread from that group.

| Group | First cut | Attempt 1 |
|---|---|---|
| XM1, XM2 (element halves) | 2.20 % | 2.22 % |
| XM3 (follower) | 2.83 % | 2.84 % |
| XM6, XM7 (level-shift diodes) | 2.35 % | 1.17 % |
| XM8 (element source) | 0.96 % | 0.97 % |
| XM9, XM10 (element sink) | 2.27 % | 2.26 % |
| all elements | 5.52 % | 5.11 % |
| nominal drop | 85.9 mV | 110.3 mV |

No group dominates. Two chains of 5.5 % each at 86 mV of drop give 6.7 mV rms of drop difference, which is what the amplifier shows. The sink's share is larger than its 24 um2 suggests, because I0 follows I9 squared over I3 = I8 - I9, so a sink error enters I0 three times.

## Attempts

Every attempt keeps the ten elements, the ports and the bias currents, and changes sizes in telota_pr_element (and, in attempt 3, the sinks in telota_bias). Each was run on its own copy of the project at commit 213b0e2 with the sizes below, so every sample draws the same normal deviates in all four runs, scaled to each device's area. Before attempts 2 and 3 ran in the amplifier, the scratch chain deck above set the diode length so that the chain's small-signal resistance at ff stayed at the first cut's (11.7 GOhm in that deck, against 12.59 GOhm on the pr bench), because R at ff is what holds f_low and the 12 GOhm floor.

| Attempt | Change | Reason |
|---|---|---|
| 1 | XM6, XM7 from 1.2u/1.3u ng=4 to 2.4u/2.6u ng=8 | four times the gate area at the same W/L and finger width, as the chain record proposed, for half the diodes' share of the I0 spread at no noise cost |
| 2 | XM6, XM7 2.4u/2.7u ng=8, and XM3 from 0.3u/1.8u to 0.6u/3.6u ng=2 | the follower's threshold is the largest single share of the spread; the longer diodes put R at ff back where it was |
| 3 | as 2 with XM6, XM7 at 2.4u/2.8u, and every element sink and its diode twice as long (XM9, XM10 0.3u/80u each, telota_bias XM9, XM10 0.9u/80u ng=3 and XM12, XM13 0.3u/80u) | a sink error enters I0 three times, and the longer stack leaks less at Vgs = 0 |

Attempt 1 made the offset worse. The diodes of the same aspect ratio but twice the length need less source-gate voltage, so I0 fell by 22 % and the chain's resistance at tt rose from 13.7 to 17.6 GOhm (the nominal drop from 86.5 to 107.0 mV). The diodes' share of the spread halved as expected, but that cut the chain's relative spread only from 5.5 to 5.1 %, and the larger drop more than made up for it. Four samples were refused by the drift check, against one on the first cut, because the wander of the output difference scales with the chain's resistance (doc/failures.md).

Attempt 2 lowered the resistance part from 6.70 to 5.38 mV rms and the mean offset from 6.24 to 4.78 mV, but the worst sample only from 12.94 to 12.24 mV (sample 26). Its chains sit at 14.7 GOhm at tt, 7 % above the first cut, because the follower's longer channel shifts R at ff and tt by different amounts and ff was matched.

Attempt 3 gave the lowest spread: 4.22 mV rms of resistance part, a mean of 3.71 mV and 11.91 mV worst (sample 26), with samples 6 and 18 refused. Sample 26 hardly moves in any attempt (-12.42, -13.82, -11.81 and -11.49 mV of drop difference), so its chains probably differ mostly in the element halves XM1, XM2 or in XM8, which no attempt touched. The pr bench refused its operating point at ff, because the vpr diode carried 5.5 % less than its feed (3.169 against 3.353 nA) with the longer sinks' gate current, against the 5 % that the bench allows. The row pr_hd3 then has no value, so attempt 3 fails a binding row.

| Run | R (drop over current, tt) | Accepted | Refused (drift, mV) | vos worst (sample) | vos mean | vos sigma | cm_err worst (sample) | Drop difference rms | Current part rms | Resistance part rms | OTA part rms |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first cut, 213b0e2 | 13.72 GOhm | 29 | 16 (0.156) | 12.94 (19) | 6.24 | 3.70 | 11.05 (5) | 7.00 | 0.98 | 6.70 | 0.61 |
| attempt 1 | 17.58 GOhm | 26 | 2 (0.114), 3 (0.107), 5 (0.103), 8 (0.124) | 17.06 (6) | 7.53 | 4.84 | 10.33 (29) | 8.70 | 1.41 | 8.34 | 0.63 |
| attempt 2 | 14.66 GOhm | 29 | 25 (0.102) | 12.24 (26) | 4.78 | 3.37 | 11.12 (5) | 5.60 | 1.05 | 5.38 | 0.62 |
| attempt 3 | 13.92 GOhm | 28 | 6 (0.132), 18 (0.113) | 11.91 (26) | 3.71 | 3.01 | 11.03 (5) | 4.49 | 1.00 | 4.22 | 0.63 |

## Other rows

Each cell gives tt / ss / ff, and a dash marks a corner not run. The first cut's pr figures are those recorded on commit ccf506a (doc/attempts/input_node_chain.md), whose telota_pr, telota_bias and pr bench are the same as on 213b0e2. Attempt 1 was not run on these benches, because its offset was already worse than the first cut's.

| Figure | First cut | Attempt 2 | Attempt 3 | Command |
|---|---|---|---|---|
| closed.f_low_hz | - / - / 68.0 | 48.0 / 41.5 / 65.3 | 50.9 / 44.7 / 64.0 | `signoff sim signoff/telota.toml closed --corner tt` (ss, ff) |
| closed.f_high_hz | - / - / 67216 | 69090 / 70595 / 67036 | 69205 / 70679 / 67007 | `signoff sim signoff/telota.toml closed --corner tt` (ss, ff) |
| closed.shift_mv | - / - / 92.7 | 91.6 / 52.7 / 88.0 | 87.4 / 49.3 / 88.8 | `signoff sim signoff/telota.toml closed --corner tt` (ss, ff) |
| closed.tail_vds_mv | - / - / 531.2 | 329.2 / 180.9 / 535.7 | 333.4 / 184.5 / 534.8 | `signoff sim signoff/telota.toml closed --corner tt` (ss, ff) |
| noise.vn_10k_nv | - / 69.55 / 93.70 | 78.10 / 70.43 / 95.70 | 78.19 / 70.50 / 96.00 | `signoff sim signoff/telota.toml noise --corner tt` (ss, ff) |
| noise.vn_pr_nv (pseudo-resistor share) | - / 17.45 / 28.17 | 25.95 / 20.53 / 34.49 | 26.36 / 20.83 / 35.25 | `signoff sim signoff/telota.toml noise --corner tt` (ss, ff) |
| noise.onoise_excess_db | - / 3.20 / 1.38 | 2.51 / 3.27 / 1.37 | 2.50 / 3.23 / 1.37 | `signoff sim signoff/telota.toml noise --corner tt` (ss, ff) |
| pr.r_pr_gohm | 14.69 / 15.00 / 12.59 | 15.86 / 16.94 / 12.41 | 14.96 / 15.74 / refused | `signoff sim signoff/telota.toml pr --corner tt` (ss, ff) |
| pr.f_low_hz | 54.2 / 53.1 / 63.2 | 50.2 / 47.0 / 64.1 | 53.2 / 50.5 / refused | `signoff sim signoff/telota.toml pr --corner tt` (ss, ff) |
| pr.hd3_out_db | -74.9 / -74.1 / -79.5 | -75.77 / -76.30 / -79.19 | -75.22 / -74.21 / refused | `signoff sim signoff/telota.toml pr --corner tt` (ss, ff) |
| pr.idd_two_pr_na | 40.0 / 38.4 / 44.9 | 40.0 / 38.4 / 45.0 | 38.7 / 37.6 / refused | `signoff sim signoff/telota.toml pr --corner tt` (ss, ff) |

Attempt 2 moves f_low at ff from 68.0 to 65.3 Hz, under the 75 Hz target, keeps R between 12.41 and 16.94 GOhm over the corners and leaves the stage-1 tail 180.9 mV at ss. It costs 2.0 nV/rtHz of noise at ff, where the pseudo-resistors' share rises from 28.2 to 34.5 nV/rtHz through the follower's larger gate area on m, and leaves 4.3 nV/rtHz of margin. The longer sinks of attempt 3 add 0.3 nV/rtHz more. The output noise excess at ss is over its 3 dB limit on the first cut as well (3.20 dB), so it is not caused by these attempts, and it stays open.

## Result

The 10 mV stretch row is not reached. The lowest worst sample is 11.91 mV (attempt 3), but attempt 3 fails the binding row pr_hd3, so it is not kept. Attempt 2 keeps every binding row that was run and gives 12.24 mV worst, 4.78 mV mean and 3.37 mV sigma against 12.94, 6.24 and 3.70 mV on the first cut. Its sizes are kept in cir/telota_pr.spice (XM3 0.6u/3.6u ng=2, XM6 and XM7 2.4u/2.7u ng=8) in the commit that carries this record, and telota/size.py follows them.

The element halves XM1 and XM2 gave 2.2 % of the chain's resistance spread in the chain deck, as much as any other group, and no attempt enlarged them, because their gate area on m carries the shifter's noise into the chain. Two ways remain that were not run in the amplifier. Fourteen elements at the same R (diodes 2.4u/3.3u ng=8 on the sizes of attempt 3 gave 87 mV of nominal drop at tt and 12.3 GOhm at ff in the chain deck) would cut the relative spread by a factor of 0.85, for 16 nA more supply current and more pseudo-resistor noise at ff, where 4.3 nV/rtHz of margin is left. Element halves of four times the area need the noise margin that the follower now takes.

Not run for this record: attempt 1 on the closed, noise and pr benches; attempt 3 with sinks that keep the vpr check; the first cut's closed bench at tt and ss and its noise bench at tt on this commit; loop_dm, loop_cm, thd, startup, supply, olgain and the model bench for any attempt; the crossings; and a full `signoff run`.
