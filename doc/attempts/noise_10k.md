# noise_10k at ff

Input-referred noise at 10 kHz, ff (1.32 V, 70 C), limit 100 nV/rtHz. Each attempt names the run that gave its figure.

| Attempt | Change | ff figure | Run |
|---|---|---|---|
| 1 | first circuit: pair 45u/2.2u at 1 uA, DDA reference drains half into each d1 | 119.2 (pair 89, loads 50, cmfb 39, pseudo-resistors 47) | `signoff sim signoff/telota.toml noise --corner ff`, schematic |
| 2 | DDA reference drains to vss, tail bypass on vcm for the outputs-at-vdd state | 109.2 (pair 88.7, loads 44.6, pseudo-resistors 44.9) | same, schematic |
| 3 | pair 45u/1.5u at 1.6 uA, loads eight fingers, stage 2 at 0.8 uA | 101.2 on the schematic, 97.5 with the extracted core | same, schematic and extracted |
| 4 | gate-current sink matched one to one to its replica, which brings the tt input node within budget | 102.3 (pair 80.4, pseudo-resistors and sinks 52.5, loads 34.3) | `signoff run signoff/telota.toml`, extracted core |
| 5 | no circuit change: the operating point comes from a 500 ms transient and agrees with the settled state (-86.4 mV of shift against -38 mV before) | 96.7, met | `signoff run signoff/telota.toml`, extracted core |

The pair's share stays near 80 to 89 nV/rtHz whatever its shape or current, because about half of it is the shot noise of its own gate current (igs, igd and the gate-channel part, 40 nV/rtHz a side at ff). Geometries of 20u/3u to 90u/1.1u and currents of 1 and 1.6 uA were tried; the gate current at ff, 70 C and 1 uA is 12 pA for 90u/1.1u, 22 pA for 45u/2.2u and 190 pA for 10u/10u. The sinks that take that current away add their own shot noise. What is left is the pseudo-resistors' share, which depends on the settled state of the input node (C1).

Attempt 5 shows that the earlier ff figures rested on an operating point that was not the settled one. With the input node at its settled shift the row is met with 3.3 nV/rtHz of margin. The plan's target of 85 nV/rtHz is not reached at ff.
