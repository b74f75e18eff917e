# Crossing runs

Written by `make crossings` (telota/crossings.py) from the runs listed below, at commit 80d3916. Each row is one run of a block's shortest bench outside the three corners of the configuration.

## olgain, ss, 70 C

Command: `signoff sim signoff/telota.toml olgain --corner ss --out build/crossings/olgain_ss_temp=70 --at temp=70`

adm_db = 69.82, ugf_hz = 4.254e+06

## olgain, ff, 1.08 V, 0 C

Command: `signoff sim signoff/telota.toml olgain --corner ff --out build/crossings/olgain_ff_vdd=1.08_temp=0 --at vdd=1.08 --at temp=0`

adm_db = 71.44, ugf_hz = 6.039e+06

## olgain, ff, 1.08 V, 70 C

Command: `signoff sim signoff/telota.toml olgain --corner ff --out build/crossings/olgain_ff_vdd=1.08_temp=70 --at vdd=1.08 --at temp=70`

adm_db = 69.48, ugf_hz = 4.734e+06

## olgain, ff MOS, wcs res and cap

Command: `signoff sim signoff/telota.toml olgain --corner ff --out build/crossings/olgain_passives, then run.sp with res_wcs and cap_wcs`

adm_db = 69.7, ugf_hz = 4.417e+06

## closed, ss, 70 C

Command: `signoff sim signoff/telota.toml closed --corner ss --out build/crossings/closed_ss_temp=70 --at temp=70`

drift_p_mv = 0.9622, drift_n_mv = 0.6876, shift_mv = -16.55, outp_v = 0.4501, outn_v = 0.4505, gain_1k_db = 19.95, f_low_hz = 30.36, f_high_hz = 1.032e+05

## closed, ff, 1.08 V, 0 C

Command: `signoff sim signoff/telota.toml closed --corner ff --out build/crossings/closed_ff_vdd=1.08_temp=0 --at vdd=1.08 --at temp=0`

drift_p_mv = 0.2292, drift_n_mv = 0.06037, shift_mv = -54.28, outp_v = 0.4496, outn_v = 0.4495, gain_1k_db = 19.95, f_low_hz = 53.44, f_high_hz = 1.488e+05

## closed, ff, 1.08 V, 70 C

Command: `signoff sim signoff/telota.toml closed --corner ff --out build/crossings/closed_ff_vdd=1.08_temp=70 --at vdd=1.08 --at temp=70`

drift_p_mv = 0.04775, drift_n_mv = 0.1068, shift_mv = -85.21, outp_v = 0.4494, outn_v = 0.4493, gain_1k_db = 19.94, f_low_hz = 53.05, f_high_hz = 1.236e+05

## closed, ff MOS, wcs res and cap

Command: `signoff sim signoff/telota.toml closed --corner ff --out build/crossings/closed_passives, then run.sp with res_wcs and cap_wcs`

drift_p_mv = 0.3808, drift_n_mv = 0.2141, shift_mv = -86.74, outp_v = 0.4489, outn_v = 0.4492, gain_1k_db = 19.95, f_low_hz = 42.04, f_high_hz = 1.039e+05

## pr, ss, 70 C

Command: `signoff sim signoff/telota.toml pr --corner ss --out build/crossings/pr_ss_temp=70 --at temp=70`

shift_mv = 1.683, ig_input_pa = 3.887, ig_replica_pa = 3.711, i_sink_pa = 3.724, sink_ratio = 0.9581, r_switch_off_gohm = 2.535e+04, idd_pr_na = 5.884, idd_bias_na = 207.8, idd_two_pr_na = 11.77, v_vbp = 0.7443, v_vrz = 0.6031, v_vpr = 0.4053, v_vlk = 0.1467, r_pr_gohm = 23.66, f_low_hz = 33.63, r_switch_on_kohm = 18.43, a_reset = 0.45, a_released = 0.4483, a_settled = 0.4517, inject_mv = -1.684, shift_settled_mv = 1.745, v1_mv = 197.1, i1_pa = 8.06, i3_pa = 0.101, hd3_out_db = -77.33, dc_walk_mv = -0.9241

## pr, ff, 1.08 V, 0 C

Command: `signoff sim signoff/telota.toml pr --corner ff --out build/crossings/pr_ff_vdd=1.08_temp=0 --at vdd=1.08 --at temp=0`

shift_mv = 35.13, ig_input_pa = 21.09, ig_replica_pa = 18.05, i_sink_pa = 18.08, sink_ratio = 0.8572, r_switch_off_gohm = 3024, idd_pr_na = 6.232, idd_bias_na = 209.4, idd_two_pr_na = 12.46, v_vbp = 0.7868, v_vrz = 0.4992, v_vpr = 0.4286, v_vlk = 0.2771, r_pr_gohm = 15.81, f_low_hz = 50.35, r_switch_on_kohm = 8.824, a_reset = 0.45, a_released = 0.4473, a_settled = 0.4852, inject_mv = -2.698, shift_settled_mv = 35.24, v1_mv = 195.8, i1_pa = 11.38, i3_pa = 0.213, hd3_out_db = -70.8, dc_walk_mv = 2.303

## pr, ff, 1.08 V, 70 C

Command: `signoff sim signoff/telota.toml pr --corner ff --out build/crossings/pr_ff_vdd=1.08_temp=70 --at vdd=1.08 --at temp=70`

shift_mv = 19.57, ig_input_pa = 23.24, ig_replica_pa = 21.24, i_sink_pa = 21.36, sink_ratio = 0.9192, r_switch_off_gohm = 1622, idd_pr_na = 6.369, idd_bias_na = 210.5, idd_two_pr_na = 12.74, v_vbp = 0.8401, v_vrz = 0.4156, v_vpr = 0.323, v_vlk = 0.1344, r_pr_gohm = 15.51, f_low_hz = 51.31, r_switch_on_kohm = 9.946, a_reset = 0.45, a_released = 0.4471, a_settled = 0.4696, inject_mv = -2.872, shift_settled_mv = 19.55, v1_mv = 195.9, i1_pa = 11.67, i3_pa = 0.1131, hd3_out_db = -76.3, dc_walk_mv = -0.5277

## pr, ff MOS, wcs res and cap

Command: `signoff sim signoff/telota.toml pr --corner ff --out build/crossings/pr_passives, then run.sp with res_wcs and cap_wcs`

shift_mv = 19.65, ig_input_pa = 23.24, ig_replica_pa = 21.29, i_sink_pa = 21.42, sink_ratio = 0.9214, r_switch_off_gohm = 1621, idd_pr_na = 6.549, idd_bias_na = 211.4, idd_two_pr_na = 13.1, v_vbp = 1.08, v_vrz = 0.4163, v_vpr = 0.3232, v_vlk = 0.1345, r_pr_gohm = 16.03, f_low_hz = 49.66, r_switch_on_kohm = 5.666, a_reset = 0.4501, a_released = 0.4462, a_settled = 0.4697, inject_mv = -3.822, shift_settled_mv = 19.66, v1_mv = 196.7, i1_pa = 11.31, i3_pa = 0.1091, hd3_out_db = -76.64, dc_walk_mv = -0.9814
