# Linearity of the model

Written by `python3 -m telota.linearity --out build/runs/lin --reuse` (telota/linearity.py, which `make linearity` runs). At each corner the model bench is run by the command given. A model bench run already in the folder was taken as it stood. The thd deck then runs with the fitted Verilog-A model in place of telota_core. The differential input is scaled for each output amplitude, and THD is taken over the last four periods of 1 kHz as in the thd bench. The pseudo-resistors, Cin, Cf and the bias stay on transistors.

## tt

Command: `signoff sim signoff/telota.toml model --corner tt --out build/runs/lin/tt`

Fitted parameters: adm = 3513, fp1 = 579.7, fp2 = 8.266e+05, fz = 2.113e+05, cin = 3.804e-13, ig = 7.095e-12, vn_white = 3.592e-08, f_corner = 1.401e+04, vout_max = 1.2, vout_min = 0.006065, idd = 6.469e-06. The bench gave bw_err_pct = 0.979.

| Output (Vpp) | THD (dB) | Gain (dB) | vout_pp (V) | outp min (V) | outp max (V) |
|---|---|---|---|---|---|
| 0.2 | -94.1 | 19.97 | 0.199 | 0.400 | 0.500 |
| 0.4 | -85.9 | 19.97 | 0.399 | 0.350 | 0.550 |
| 0.6 | -78.5 | 19.97 | 0.598 | 0.301 | 0.599 |
| 0.8 | -73.5 | 19.97 | 0.797 | 0.251 | 0.649 |
| 1 | -69.7 | 19.97 | 0.997 | 0.201 | 0.700 |

## ss

Command: `signoff sim signoff/telota.toml model --corner ss --out build/runs/lin/ss`

Fitted parameters: adm = 3815, fp1 = 524.1, fp2 = 8.467e+05, fz = 2.046e+05, cin = 3.816e-13, ig = 3.255e-12, vn_white = 3.302e-08, f_corner = 1.594e+04, vout_max = 1.08, vout_min = 0.005186, idd = 6.394e-06. The bench gave bw_err_pct = 0.887.

| Output (Vpp) | THD (dB) | Gain (dB) | vout_pp (V) | outp min (V) | outp max (V) |
|---|---|---|---|---|---|
| 0.2 | -98.9 | 19.97 | 0.199 | 0.400 | 0.500 |
| 0.4 | -83.6 | 19.97 | 0.399 | 0.350 | 0.550 |
| 0.6 | -76.1 | 19.97 | 0.598 | 0.300 | 0.600 |
| 0.8 | -70.2 | 19.97 | 0.797 | 0.251 | 0.649 |
| 1 | -64.7 | 19.97 | 0.997 | 0.201 | 0.700 |

## ff

Command: `signoff sim signoff/telota.toml model --corner ff --out build/runs/lin/ff`

Fitted parameters: adm = 3053, fp1 = 658.1, fp2 = 7.685e+05, fz = 2.162e+05, cin = 3.768e-13, ig = 1.324e-11, vn_white = 4.065e-08, f_corner = 1.185e+04, vout_max = 1.316, vout_min = 0.007844, idd = 6.552e-06. The bench gave bw_err_pct = 1.

| Output (Vpp) | THD (dB) | Gain (dB) | vout_pp (V) | outp min (V) | outp max (V) |
|---|---|---|---|---|---|
| 0.2 | -93.7 | 19.96 | 0.199 | 0.400 | 0.500 |
| 0.4 | -85.2 | 19.96 | 0.398 | 0.350 | 0.550 |
| 0.6 | -79.8 | 19.96 | 0.597 | 0.301 | 0.599 |
| 0.8 | -78.0 | 19.96 | 0.796 | 0.251 | 0.649 |
| 1 | -81.2 | 19.96 | 0.996 | 0.202 | 0.700 |
