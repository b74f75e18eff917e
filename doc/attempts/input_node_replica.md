# Input node: the lifted-rail replica loop

Each input node (xp, xn) keeps a sink that takes the gate current of its input device, and every MOS device of telota_pr and telota_bias is sg13_lv. A thin-oxide NMOS sink leaks nA at Vgs = 0 at ff, so the sinks run with their gates on vss and their sources on a lifted rail, vlk. A replica of one input device sets vlk through a loop, so that a sense device like the sinks carries the replica's gate current, and each sink copies it. The chain then carries only the difference between the sink and the gate current, which keeps the input nodes within 10 mV of the outputs at every corner, and the stage-1 tail keeps 236 mV of drain-source voltage at ss and 393 mV at the ff, 1.08 V, 70 C crossing. This is attempt 3 of doc/attempts/lv_sinks.md with its power-up order made safe. It is compared here with the sink-free chain that the project has chosen. One failure stays open: the replica loop has a second stable state, which the mismatch bench's start reaches at tt and ss.

## Circuit

Every chain has twelve elements. An element is a back-to-back pair in its own well at m, whose gate g is held below m by a follower (XM3) and two level-shift diodes (XM6, XM7), as in the chain. The follower and the diodes are fed by a copy of vbp in each element (XM8) and sunk by an element sink on vpr (XM9).

| Cell | Device | Size | Reason |
|---|---|---|---|
| telota_pr_element | XM1, XM2 | 0.3u/1.1u | element halves, 0.33 um2 of gate on m |
| telota_pr_element | XM3 | 0.3u/2u | follower, one finger of the loop width |
| telota_pr_element | XM6, XM7 | 0.6u/0.6u ng=2, 0.62 nA | level-shift diodes, 0.3 um fingers like the rest of the loop, set I0 through the sink current squared |
| telota_pr_element | XM8 | 1u/40u, 1.6 nA | follower and diode source, a copy of vbp that is up before vpr |
| telota_pr_element | XM9 | 0.5u/80u, 0.62 nA | element sink from vpr, long so that its leakage at ff stays under half its current |
| telota_pr | XM3 | 3u/20u ng=3 | gate-current sink, gate on vss, source on vlk, three units of the sense device |
| telota_pr | XM4, XR1 | unchanged | reset switch and 1 MOhm rhigh path |
| telota_bias | XM7, XM19 to XM21, XM8 | five 1u/4u in series | vpr line, a 1/32 copy of vbp at 3.1 nA |
| telota_bias | XM9 | 2u/80u ng=4 | four element sinks, drain lifted by XM25 |
| telota_bias | XM25 | 1u/4u | level shift, so that XM9 stays saturated at ff, where vpr is near 55 mV |
| telota_bias | XM26 | 0.5u/80u | vpr diode, one element sink |
| telota_bias | XM10, XM22 to XM24, XM11 | five 1u/4u in series | replica line, 3.1 nA |
| telota_bias | XM12 | 1u/20u | long replica near the pair's current density, drain at zbottom (the d1 level) |
| telota_bias | XM13 | 2.8u/1.5u | short replica, the pair's length with its gate over its own source |
| telota_bias | XM32 | 2.5u/0.5u | drain-side replica, gate over a diffusion at zbottom, for the pair's gate-drain overlap current |
| telota_bias | XM14 | 1u/20u | sense device, gate on vss, source on vlk |
| telota_bias | XM27 to XM29 | three 1u/10u in series | loop tail, 2.3 nA |
| telota_bias | XM15, XM16 | 0.5u/1u | loop inputs on the replica gate and on vcm, small so that their own gate current stays near 1 % of the replica's |
| telota_bias | XM30, XM31 | 0.5u/80u | loop mirror, long so that its diode sits at 79 mV at ff |
| telota_bias | XC1 | cap_cmim 8u x 8u | Miller capacitor of the loop, 0.1 pF, vlk settles in 25 ms at ss |

The three replica widths were fitted to the closed bench's shift at tt, ss and ff (doc/failures.md, replica ratio across corners). The loop holds the replica gate within 9 mV of vcm at every corner. vlk sits at about 89 mV at tt, 40 mV at ss and 161 mV at ff (pr bench at tt and ff, start-up trace below at ss).

| Subcircuit | Ports |
|---|---|
| telota_pr | a b rst vbp vpr vlk vdd vss |
| telota_bias | iref vbp vrz vpr vlk vcm vdd vss |

telota_pr gained vbp for the power-up order below, and telota_bias gained vcm for the replica loop. The benches and decks follow the new ports (benches/pr_hd3.sp, benches/olgain.sp, telota/model.py's decks, benches/seeds.inc and benches/nodeset.inc for twelve elements). The closed bench prints tail_vds_mv and the current each chain carries away from its input node (res_p_pa, res_n_pa), and the mismatch bench prints the same currents.

## Power-up order

In attempt 3 the followers and diodes of every element hung on one source line, a diode in telota_pr fed by an element sink from vpr. When vpr came up at ss (about 77 us), the element sinks switched on together with the line's own feed, before the line had come down to its level. Every element gate then fell to 0 V, and the transient operating point stopped with "timestep too small".

The shared line is gone. Each element's follower source XM8 is a 1u/40u copy of vbp, so it draws current as soon as the iref mirror pulls vbp down. vpr follows later, because its 3.1 nA line has to charge a five-device stack and the gates of the element sinks. The diodes are therefore fed before any element sink turns on. XM8 carries 1.6 nA against 0.62 nA in XM9, and the follower takes the difference. The price is the bias current of 24 copies of vbp, and the two chains draw 38 nA at tt, about as much as the chain candidate's.

The startup deck, run for 300 ms from its 10 us supply ramp, shows the order at work (scratch copies of the decks that `signoff sim signoff/telota.toml startup --corner tt` and `--corner ss` wrote, with the transient lengthened and the bias nodes recorded).

| From the supply ramp | tt | ss |
|---|---|---|
| vpr at 50 us, settled | 40 mV, 122 mV | 34 mV, 175 mV |
| Lowest element gate (x1.g) after 20 us | 0.33 V | 0.235 V |
| vlk settled (within 1 mV), time | 88.7 mV, 12 ms | 40.0 mV, 31 ms |
| Replica gate settled | 451.9 mV | 458.7 mV |
| xp - outn at 300 ms | -1.2 mV | -2.5 mV |

vlk overshoots to 0.93 V at tt and 0.87 V at ss about 30 us into the ramp, while the loop's tail comes up, and then comes down at the loop's own rate. No element gate approaches 0 V, and the closed, noise and startup benches reach their operating point at every corner.

## Results

All runs are on the extracted core, with telota_pr and telota_bias from the schematic, on the circuit of commit 5138db4. The closed, noise, startup and supply runs were made at 13e75e4, which differs from it only in benches/pr_hd3.sp. The crossing column is ff at 1.08 V and 70 C. The chain's figures are copied from its record (circuit of commit ccf506a) and were not rerun here.

| Figure | tt | ss | ff | ff, 1.08 V, 70 C | Chain, tt / ss / ff (crossing) | Command |
|---|---|---|---|---|---|---|
| closed.shift_mv | -1.26 | -1.02 | -8.76 | -9.26 | 85.5 / 46.3 / 92.4 (87.5) | `signoff sim signoff/telota.toml closed --corner tt` (ss, ff; `--corner ff --at vdd=1.08 --at temp=70`) |
| closed.tail_vds_mv | 421.95 | 235.5 | 632.0 | 392.7 | 335.2 / 187.3 / 531.5 (296.2) | same |
| closed.res_p_pa, res_n_pa | -0.31, -0.31 | -0.001, -0.001 | -0.33, -0.31 | -0.29, -0.28 | | same |
| closed.drift_p_mv, drift_n_mv | 0.09, 0.36 | 1.08, 1.50 | 0.24, 0.10 | 0.12, 0.01 | | same |
| closed.f_low_hz | 35.4 | 34.0 | 49.2 | 49.1 | 52.4 / 47.0 / 68.1 (72.5) | same |
| closed.f_high_hz | 126.6 k | 124.9 k | 125.0 k | 124.0 k | 124.1 k / 123.5 k / 122.6 k (121.7 k) | same |
| noise bench, held state: shift_p, shift_n (mV) | -0.24, -0.53 | -1.35, -1.28 | -8.61, -8.38 | | | `signoff sim signoff/telota.toml noise --corner tt` (ss, ff) |
| noise.vn_10k_nv | 76.90 | 69.57 | 94.32 | | 76.65 / 69.54 / 93.68 | same |
| noise shares: pair, loads, tail, stage2, pr, sources | 65.82, 30.89, 2.69, 2.88, 24.01, 5.75 | 60.35, 28.81, 2.40, 2.50, 18.02, 5.49 | 80.44, 34.18, 2.88, 3.58, 34.53, 6.15 | | pr share 21.47 / 17.45 / 28.17 | same |
| pr.r_pr_gohm | 19.81 | no value | 13.28 | | 14.69 / 15.00 / 12.59 | `signoff sim signoff/telota.toml pr --corner tt` (ss, ff) |
| pr.f_low_hz | 40.2 | no value | 59.9 | | 54.2 / 53.1 / 63.2 | same |
| pr.hd3_out_db (row pr_hd3 at ff, at most -66) | -81.0 | no value | -80.9 | | -74.9 / -74.1 / -79.5 | same |
| pr.shift_mv at pr.ig_input_pa | 44.4 at 9.37 pA | no value | 123.9 at 23.24 pA | | 130.7 at 9.37 pA / 56.4 at 3.84 pA / 264.0 at 23.24 pA | same |
| pr.i_sink_pa, pr.sink_ratio | 6.93, 0.74 | no value | 14.59, 0.63 | | | same |
| pr.v_vpr, pr.v_vlk (mV) | 121.9, 88.7 | | 54.9, 160.9 | | | same |
| pr.idd_two_pr_na, pr.idd_bias_na | 38.1, 210.4 | no value | 41.3, 213.1 | | 40.0, 206.4 / 38.4, 204.4 / 44.9, 208.9 | same |
| startup.t_settle_us, ramp and outputs held at vdd | 27.82, 28.74 | 34.06, 34.78 | 19.01, 23.64 | | 21.06, 22.58 / 25.94, 26.05 / 14.44, 22.42 | `signoff sim signoff/telota.toml startup --corner tt` (ss, ff) |
| supply.idd_ua | 6.730 | | | | 6.715 | `signoff sim signoff/telota.toml supply --corner tt` |
| mismatch, nominal, bench's own start: shift_p_mv, shift_n_mv | -102.3, -102.4 (latched) | -160.5, -160.5 (latched, refused) | -8.93, -8.91 | | 86.6, 86.5 / 45.5, 45.5 / 92.2, 92.2 | `signoff sim signoff/telota.toml mismatch --corner ss --samples 0` (ff; tt from the 30-sample run) |
| mismatch, nominal, bench's own start: res_p_pa, res_n_pa | -2.11, -2.11 | -1.21, -1.21 | -0.31, -0.31 | | | same |
| mismatch, nominal, bench's own start: cm_err_mv, vos_mv | 0.85, 0.017 | 2.17, 0.009 | 0.37, 0.014 | | cm_err 1.15 / 2.67 / 0.12 | same |
| mismatch, nominal, from a supply ramp: shift_p_mv, shift_n_mv | 0.30, 0.26 | -1.91, -1.98 | -8.92, -8.94 | | | scratch copies of the decks above, supply ramped from 0 over 10 us |
| mismatch, nominal, from a supply ramp: cm_err_mv, vos_mv, vlk | 0.13, 0.045, 88.7 mV | 1.14, 0.064, 40.0 mV | 0.37, 0.012, 161.0 mV | | | same |
| mismatch.vos_mv, 30 samples, bench's own start (latched) | worst 29.38 (sample 27), mean 9.21, sigma 6.77, over 29 samples | | | | worst 13.27 (sample 26), mean 6.25, sigma 4.11 | `signoff sim signoff/telota.toml mismatch --corner tt -j 2` |
| mismatch.cm_err_mv, 30 samples, bench's own start (latched) | worst 11.15 (sample 15), mean 3.56, sigma 2.81, over 29 samples | | | | worst 11.21 (sample 20), mean 3.71, sigma 3.45 | same |
| mismatch, 30 samples, bench's own start: shift_p_mv, shift_n_mv | -119.9 to -93.0, -145.1 to -90.5 | | | | 75.9 to 99.0, 79.2 to 99.7 | same |
| mismatch.vos_mv, 30 samples, from a supply ramp | worst 6.47 (sample 5), mean 2.15, sigma 1.66 | | | | | scratch copies of the 31 decks of that run, supply ramped from 0 over 10 us |
| mismatch.cm_err_mv, 30 samples, from a supply ramp | worst 10.22 (sample 15), mean 3.32, sigma 2.79 | | | | | same |
| mismatch, 30 samples, from a supply ramp: shift_p_mv, shift_n_mv | -10.4 to 8.5, -12.8 to 10.6 | | | | | same |
| mismatch, 30 samples, from a supply ramp: shift_p_mv - shift_n_mv | mean 0.57, sigma 2.61, -6.6 to 5.9 | | | | mean -2.4, sigma 6.8, -12.4 to 10.5 | same |
| mismatch, 30 samples, from a supply ramp: res_p_pa, res_n_pa | -0.77 to -0.01, -0.69 to -0.05, difference sigma 0.108 | | | | chain currents 5.40 to 6.88, difference sigma 0.071 | same |
| mismatch, 30 samples, from a supply ramp: vlk | 85.9 to 92.3 mV | | | | | same |

The closed, noise and startup benches reached their operating point at every corner and at the crossing. In the 30-sample mismatch run as the bench stands, sample 3 was refused because its transient operating point stopped with "timestep too small", so signoff gives the offset and cm_error rows no value. The other 29 samples and the tt nominal ended in the latched state of the replica loop (see What failed), and so did the ss nominal, which the bench refused for its 160 mV shift. At ff the bench's own start reached the intended state, the same as from a ramp. The rows marked "from a supply ramp" come from scratch copies of the decks that signoff wrote, with Vdd ramped from 0 over 10 us, rst rising with it and the two output nodesets dropped, and nothing else changed. There every sample settled within the bench's 0.1 mV drift check (0.096 mV at most), sample 3 included, and the tt nominal drew 6.713 uA.

## Reading the figures

With the sinks in place the input nodes sit within 10 mV of the outputs at every corner and at the crossing, against 46 to 92 mV for the chain. The stage-1 tail therefore keeps 422 mV at tt, 236 mV at ss, 632 mV at ff and 393 mV at the crossing, which is 48 mV more than the chain at ss and 96 mV more at the crossing. Each chain carries 0.3 pA or less, so the sinks copy the in-circuit gate current to within about 5 % at tt and ff (against 6.3 and 8.6 pA in the chain candidate's record). At ss the closed state still moves by 1.1 and 1.5 mV over the 50 ms check, under its 2 mV limit.

The chains need not carry the gate current, so their elements stay centred and their resistance is higher. The lower band edge is 34 to 49 Hz against 47 to 72.5 Hz, so the margin to the 75 Hz target at the crossing grows from 2.5 to 26 Hz. The pr bench reads 19.8 GOhm at tt and 13.3 GOhm at ff, inside 12 to 25 GOhm, with the third harmonic at -81 dB at tt and ff, 1.4 to 6 dB better than the chain. Its input device leaks more than the pair does in the amplifier (drain at 0.35 V), and the sink's copy is fitted to the amplifier, so the bench's sink carries 0.74 (tt) and 0.63 (ff) of that device's current and its shift reads 44 and 124 mV.

The noise is the same as the chain's at tt and ss and 0.6 nV/rtHz higher at ff, where the pseudo-resistor share is 34.5 against 28.2 nV/rtHz. The sinks' shot noise and the replica loop's noise on vlk come back with the sinks. The tail share falls from 5.9 to 2.7 nV/rtHz at tt, because the tail bypass sees the pair's gates at vcm.

Start-up takes 5 to 8 us longer than with the chain (27.8, 34.1 and 19.0 us from the ramp). The 24 element copies of vbp put 960 um2 of gate on vbp, which is the likely cause, although it was not isolated. Every figure stays far below the 200 us limit. The supply current is 6.730 uA, 15 nA above the chain.

Started from a supply ramp, the offset over the 30 samples is 6.5 mV at worst, against 13.3 mV for the chain, and would meet the 10 mV stretch row. The shift difference between the two sides has a sigma of 2.6 mV against 6.8 mV for the chain. Each chain now carries only the sinks' residual (0.11 pA sigma between the sides) across about 20 GOhm, where the chain candidate carries the whole gate current across two chains whose resistances differ. The common-mode error is about the same (10.2 against 11.2 mV worst), because it comes from the DDA. These figures hold only where the loop starts from a supply ramp. From the bench's own start it latches at tt and ss, and the offset read there (29.4 mV worst) belongs to the latched state.

## What failed

The replica loop has a second stable state. The mismatch bench starts from an operating point with the supply already up, found by Newton in some samples and by ngspice's 10 us transient fallback in others (both nominals among them), in which vlk starts at 0.39 V (tt) or 0.15 V (ss) and the replica gate sits a few mV under the loop's balance point. From there the loop amplifier drives vlk slowly up to its upper rail (0.66 V at tt, 0.74 V at ss) while the replica gate falls to 0.40 V (tt) or 0.24 V (ss), and the deck ends in that state. The input nodes then sit 102 mV (tt) and 160 mV (ss) below the outputs, with 2.1 pA (tt) and 1.2 pA (ss) flowing into them through the chains, so the sinks take more than the gate current although vlk is far above its working level. The ss nominal is refused by the bench's 150 mV shift check. From a supply ramp the loop comes up in the intended state at tt and ss (power-up order above), so the latch is reached from the bench's start and not from a power-up, but a disturbance that lifts vlk far enough would reach it as well. Which leakage holds the replica gate down with the sense device off was not found.

Every sample of the 30-sample run at tt that gave a value (29 of 30) ended latched, so the bench's own mismatch figures above describe the latched state. Run from the startup bench's supply ramp, the same decks gave the figures marked "from a supply ramp".

The pr bench gave no value at ss. Its first operating point (input device on, reset low) failed gmin and source stepping, and ngspice's transient fallback had not finished after 10 minutes, when the run was stopped. An earlier version of the deck with nodesets for the bias nodes reached that point but stopped with "timestep too small" at the reset release (100 us), at the gate-current sink's branch.

The supply of each telota_pr is 19.1 nA at tt and 20.6 nA at ff against the 0.01 uA budget of the plan, as for the chain candidate (20 nA).

## Not run

- loop_dm, loop_cm, thd, olgain and the model bench, at any corner
- the pr bench at ss, which gave no value (above)
- crossings other than ff at 1.08 V and 70 C
- the tail at full-scale DC input
- mismatch samples at ss and ff
- the supply-ramp start as a change to benches/mismatch.sp, which was run only on scratch copies of its decks
- a full `signoff run`
