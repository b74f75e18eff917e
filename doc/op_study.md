# Operating point of the input nodes

Written by `make opstudy` (telota/opstudy.py). Each case is first run by `signoff sim signoff/telota.toml mismatch --corner tt,ff --samples 3 -j 2 --out build/opstudy/runs`, whose 600 ms transient after reset gives the settled shifts. Its deck is then rerun with reset held low, once for each row below, each time in a fresh ngspice. Each cell gives the shifts V(xp) - V(outn) / V(xn) - V(outp) in mV and the path by which ngspice reached the operating point.

| Operating point | tt | ff | tt_sample_1 | tt_sample_2 | tt_sample_3 |
|---|---|---|---|---|---|
| settled transient | -30.1 / -30.1 | -86.5 / -86.5 | -32.6 / -34.4 | -30.0 / -41.2 | -47.3 / -36.9 |
| abstol 1e-12, trap | 32.2 / 29.6 (transient op) | -86.4 / -86.6 (gmin stepping) | 169.4 / 162.4 (transient op) | -29.5 / -40.1 (gmin stepping) | 10.5 / 90.7 (transient op) |
| abstol 1e-12, gear | 32.2 / 29.5 (transient op) | -86.4 / -86.6 (gmin stepping) | 169.4 / 162.5 (transient op) | -29.5 / -40.1 (gmin stepping) | 10.5 / 90.6 (transient op) |
| abstol 1e-14, trap | 32.2 / 29.6 (transient op) | 21.2 / 18.4 (transient op) | -32.4 / -33.5 (gmin stepping) | 29.2 / 46.5 (transient op) | 10.5 / 90.7 (transient op) |
| abstol 1e-14, gear | 32.2 / 29.5 (transient op) | 21.2 / 18.4 (transient op) | -32.4 / -33.5 (gmin stepping) | 29.2 / 46.5 (transient op) | 10.5 / 90.6 (transient op) |
| abstol 1e-15, trap | 50.7 / 48.4 (transient op) | 26.4 / 23.3 (transient op) | -32.4 / -33.5 (gmin stepping) | 29.2 / 46.5 (transient op) | 94.4 / 92.8 (transient op) |
| abstol 1e-15, gear | 50.7 / 48.4 (transient op) | 26.4 / 23.3 (transient op) | -32.4 / -33.5 (gmin stepping) | 29.2 / 46.5 (transient op) | 94.4 / 92.8 (transient op) |
| abstol 1e-16, trap | 31.2 / 26.9 (transient op) | 57.3 / 53.6 (transient op) | -32.4 / -33.5 (gmin stepping) | no op (failed) | 99.1 / 97.3 (transient op) |
| abstol 1e-16, gear | 34.3 / 30.2 (transient op) | 57.3 / 53.6 (transient op) | -32.4 / -33.5 (gmin stepping) | no op (failed) | 99.1 / 97.3 (transient op) |
| 400 ms transient op, 10 us step | -30.6 / -30.9 (transient op) | -86.5 / -86.4 (transient op) | -33.2 / -34.8 (transient op) | no op (failed) | no op (failed) |
| 500 ms transient op, 5 us step, trtol 1 | -30.9 / -31.0 (transient op) | -86.4 / -86.5 (transient op) | -32.7 / -34.7 (transient op) | -30.1 / -40.9 (transient op) | -46.7 / -36.8 (transient op) |
