# Supply current at tt

The stretch row supply_current_stretch asks for at most 6 uA into vdd at tt, where the binding row asks for 10 uA. The design of commit 213b0e2 draws 6.715 uA. Each attempt below lowers the current of one block and is a commit of its own, with the core redrawn from its sizes. Every figure comes from `signoff sim signoff/telota.toml BENCH --corner CORNER` on the extracted core of the commit named in its column, where BENCH is the bench that prints the figure (supply, loop_dm, loop_cm, noise, closed, thd, olgain, startup). The extraction of every attempt matched its schematic in the sim's own netgen run.

## Where the current goes

| Block | 213b0e2 | Attempts 2 and 3 |
|---|---|---|
| stage-1 tail | 3.2 uA (1.6 uA a side) | 2.8 uA (1.4 uA a side) |
| stage 2 | 2 x 0.8 uA | 2 x 0.6 uA |
| DDA tails | 4 x 0.4 uA | 4 x 0.4 uA |
| bias (vbp diode and vrz stack) | 0.2 uA | 0.2 uA |
| chains and their source line | 0.04 uA | 0.04 uA |

## Attempts

| Attempt | Commit | Change | supply.idd_ua at tt |
|---|---|---|---|
| 1 | 9a16596 | stage 2 at 0.6 uA a side (M5 three load fingers, M6 six vbp units), nulling devices kept at 1.3 um | 6.309 |
| 2 | 2c7e79b | attempt 1, and the pair at 1.4 uA a side (tail 28 vbp units, loads seven fingers, pair 45u/1.5u kept at IC 1.0) | 5.907 |
| 3 | 5a9fe5a | attempt 2, with the nulling devices at 1 um, so that Rz gm5 stays near 2.1 at the lower gm5 | 5.907 |

Attempt 1 lowers the output pole by a quarter while Rz gm5 falls from 2.1 to 1.6, and the reset-mode margin falls under its 45 degree target. The lower pair current of attempt 2 does not restore it. Attempt 3 sizes the nulling device for the new gm5, as `make size` would, and recovers the margin. Its upper band edge falls to 60.6 kHz, against about 70 kHz for 213b0e2, and every row run at tt is met.

## Rows at tt

An empty cell was not run. "No value" marks a deck that stopped before its analysis, because Newton and the transient fallback failed on the held state (doc/failures.md). The noise figure and the band edge of 213b0e2 were not rerun here.

| Figure (row, limit) | 213b0e2 | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| supply.idd_ua (supply_current at most 10, stretch at most 6) | 6.715 | 6.309 | 5.907 | 5.907 |
| loop_dm.pm_deg (pm_dm, at least 55) | 100.9 | 95.1 | 94.7 | 102.5 |
| loop_dm.fc_hz | 81.8 k | 78.1 k | 70.7 k | 73.1 k |
| loop_dm.pm_reset_deg (target at least 45) | 59.6 | 44.4 | 43.7 | 62.7 |
| loop_dm.fc_reset_hz | 274 k | 245 k | 231 k | 271 k |
| loop_cm.pm_deg (pm_cm, at least 50) | 101.3 | 93.7 | 93.8 | 103.9 |
| loop_cm.fc_hz | 108 k | 103 k | 90.5 k | 96.0 k |
| noise.vn_10k_nv (noise_10k, at most 100) | 76.7 | no value | no value | 77.98 |
| noise.onoise_excess_db (output_noise_excess, at most 3) | | no value | no value | 2.53 |
| closed.f_high_hz (band_high, at least 20 k) | about 70 k | no value | no value | 60.6 k |
| closed.f_low_hz (band_low, at most 100) | | no value | no value | 52.6 |
| closed.gain_1k_db | | no value | no value | 19.96 |
| thd.thd_db (thd_1k, at most -60) | -74.26 | -74.23 | -74.22 | -74.20 |
| thd.gain_db (function, 19.5 to 20.5) | 19.958 | 19.958 | 19.959 | 19.959 |
| thd.cm_ripple_mv | 0.173 | 0.179 | 0.178 | 0.177 |
| olgain.adm_db (dc_gain, at least 62) | 70.91 | 70.91 | 71.13 | 71.13 |
| startup.t_settle_us, worst of two runs (startup, at most 200) | 26.1 | 77.3 | 26.6 | 26.6 |

The noise shares of attempt 3 at tt are 66.8 nV/rtHz from the pair, 32.8 from the loads, 21.4 from the pseudo-resistors, 6.0 from the tail, 5.8 from the sources and 3.7 from stage 2. Attempt 1 takes three times as long to settle at start-up, which fits its reset-mode margin of 44 degrees.

## Attempt 3 at ss and ff

| Figure (row, limit) | ss | ff |
|---|---|---|
| loop_dm.pm_deg (pm_dm, at least 55) | 101.3 | 102.9 |
| loop_dm.pm_reset_deg (target at least 45) | 59.2 | 63.2 |
| loop_cm.pm_deg (pm_cm, at least 50) | 99.8 | 108.8 |
| noise.vn_10k_nv (noise_10k, at most 100) | 70.83 | 94.75 |
| noise.onoise_excess_db (output_noise_excess, at most 3) | 3.27, missed | 1.37 |

At ff the noise shares are 82.3 nV/rtHz from the pair, 36.3 from the loads and 28.1 from the pseudo-resistors, so the lower pair current costs about 1 nV/rtHz of the 5.3 left under the limit (about 94 for 213b0e2, not rerun).

The nominal mismatch run at tt (`signoff sim signoff/telota.toml mismatch --corner tt --samples 0` on 5a9fe5a) gives cm_err_mv 0.99, vos_mv 0.03, shift_p_mv and shift_n_mv 79.1, tail_vds_mv 346.6 and i_chain_p_pa 5.79, which meets cm_error_nominal at tt.

## Attempt 4

Attempt 4 is attempt 3 with 7.5 pF Miller capacitors and 1.1 um nulling devices, the drawing that brings the output noise excess under 3 dB at ss with the sink-free chain (doc/failures.md, output noise above the band at ss). At ss it read 55.0 deg of reset-mode margin, 2.86 dB of excess and 70.84 nV/rtHz at 10 kHz (`signoff sim signoff/telota.toml noise loop_dm --corner ss` on a copy of the project). It is adopted. In the CI run at commit d2afcf3 it draws 5.907 uA at tt and meets every binding row at tt, ss and ff: cm_error worst 11.14 mV over the 30 samples, pm_dm 98.9 deg and pm_cm 97.6 deg worst (ss), pm_reset 55.0 deg at ss, noise_10k 94.8 nV/rtHz at ff, thd_1k -68.1 dB at ss, f_high 48.0 kHz at ff and start-up 93.7 us at ss (63.6 us at tt, against 26 us before, with the larger Miller capacitors). The offset stretch row moves from 12.42 to 14.68 mV worst, and the terms of that change were not separated on this drawing. The README's table and the datasheet give every figure of that run.

## Outcome of attempts 1 to 3

Attempts 2 and 3 reach 5.907 uA at tt, which meets the stretch row with 0.09 uA to spare. Attempt 3 is the best of the three and meets every binding row that was run at tt, ss and ff, but it misses the project's output_noise_excess row at ss (3.27 dB against 3). The 1 um nulling devices that restore the reset-mode margin also raise the closed-loop shelf above the band (doc/failures.md). It changes the stage-1 loads as well, so cm_error over the 30 mismatch samples at tt is needed before it can be adopted, and that run (about two hours on two cores) was not made. Attempt 3 is therefore not kept, and cir/ on this branch is the design of 213b0e2, where the stretch row stays missed at 6.715 uA.

The redrawn core of attempt 3 passes DRC and LVS and covers 31,795 um2 against 30,227 um2 (`signoff run signoff/telota_core.toml --only drc,lvs` on 5a9fe5a).

Not run for this record: the mismatch bench over 30 samples for any attempt, loop_dm, loop_cm and noise at ss and ff for attempts 1 and 2, closed at ss and ff, thd and startup at ss and ff, the model bench, DRC of attempts 1 and 2, and a full `signoff run`. At 213b0e2 only supply, loop_dm, loop_cm, thd, olgain and startup were rerun, at tt.
