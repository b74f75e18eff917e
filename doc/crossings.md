# Crossing runs

Written by `make crossings` (telota/crossings.py) from the runs listed below. Each row is one run of a block's shortest bench outside the three corners of the configuration.

## olgain, ss, 70 C

Command: `signoff sim signoff/telota.toml olgain --corner ss --out build/crossings/olgain_ss_temp=70 --at temp=70`

Failed: Error: outputs not within 30 mV of vcm

## olgain, ff, 1.08 V, 0 C

Command: `signoff sim signoff/telota.toml olgain --corner ff --out build/crossings/olgain_ff_vdd=1.08_temp=0 --at vdd=1.08 --at temp=0`

adm_db = 71.45, ugf_hz = 6.056e+06

## olgain, ff, 1.08 V, 70 C

Command: `signoff sim signoff/telota.toml olgain --corner ff --out build/crossings/olgain_ff_vdd=1.08_temp=70 --at vdd=1.08 --at temp=70`

adm_db = 69.56, ugf_hz = 4.797e+06

## olgain, ff MOS, wcs res and cap

Command: `signoff sim signoff/telota.toml olgain --corner ff --out build/crossings/olgain_passives, then run.sp with res_wcs and cap_wcs`

Failed: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; Error: argument out of range for db

## closed, ss, 70 C

Command: `signoff sim signoff/telota.toml closed --corner ss --out build/crossings/closed_ss_temp=70 --at temp=70`

shift_mv = 49.56, outp_v = 0.4525, outn_v = 0.4459, gain_1k_db = 19.95, f_low_hz = 25.41, f_high_hz = 1.024e+05

## closed, ff, 1.08 V, 0 C

Command: `signoff sim signoff/telota.toml closed --corner ff --out build/crossings/closed_ff_vdd=1.08_temp=0 --at vdd=1.08 --at temp=0`

Failed: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; Error: RHS "v(vcm)" invalid

## closed, ff, 1.08 V, 70 C

Command: `signoff sim signoff/telota.toml closed --corner ff --out build/crossings/closed_ff_vdd=1.08_temp=70 --at vdd=1.08 --at temp=70`

shift_mv = -125.2, outp_v = 0.4487, outn_v = 0.4488, gain_1k_db = 19.94, f_low_hz = 51.68, f_high_hz = 1.233e+05

## closed, ff MOS, wcs res and cap

Command: `signoff sim signoff/telota.toml closed --corner ff --out build/crossings/closed_passives, then run.sp with res_wcs and cap_wcs`

shift_mv = -126.8, outp_v = 0.4484, outn_v = 0.4482, gain_1k_db = 19.95, f_low_hz = 40.94, f_high_hz = 1.037e+05

## pr, ss, 70 C

Command: `signoff sim signoff/telota.toml pr --corner ss --out build/crossings/pr_ss_temp=70 --at temp=70`

shift_mv = -1.428, ig_input_pa = 4.498, ig_replica_pa = 3.711, i_sink_pa = 4.465, sink_ratio = 0.9927, r_switch_off_gohm = 2.549e+04, idd_pr_na = 5.887, idd_bias_na = 207.8, idd_two_pr_na = 11.77, v_vbp = 0.7443, v_vrz = 0.6031, v_vpr = 0.4053, v_vlk = 0.1467, r_pr_gohm = 23.66, f_low_hz = 33.63, r_switch_on_kohm = 18.43, a_reset = 0.45, a_released = 0.4497, a_settled = 0.4487, inject_mv = -0.2632, shift_settled_mv = -1.315, v1_mv = 196.4, i1_pa = 8.031, i3_pa = 0.1005, hd3_out_db = -77.35, dc_walk_mv = -1.221

## pr, ff, 1.08 V, 0 C

Command: `signoff sim signoff/telota.toml pr --corner ff --out build/crossings/pr_ff_vdd=1.08_temp=0 --at vdd=1.08 --at temp=0`

shift_mv = 8.714, ig_input_pa = 23.03, ig_replica_pa = 18.05, i_sink_pa = 21.69, sink_ratio = 0.9417, r_switch_off_gohm = 3379, idd_pr_na = 6.252, idd_bias_na = 209.4, idd_two_pr_na = 12.5, v_vbp = 0.7868, v_vrz = 0.4992, v_vpr = 0.4286, v_vlk = 0.2771, r_pr_gohm = 15.79, f_low_hz = 50.4, r_switch_on_kohm = 8.823, a_reset = 0.45, a_released = 0.4496, a_settled = 0.4588, inject_mv = -0.4142, shift_settled_mv = 8.831, v1_mv = 194.8, i1_pa = 11.37, i3_pa = 0.216, hd3_out_db = -70.63, dc_walk_mv = -0.7037

## pr, ff, 1.08 V, 70 C

Command: `signoff sim signoff/telota.toml pr --corner ff --out build/crossings/pr_ff_vdd=1.08_temp=70 --at vdd=1.08 --at temp=70`

shift_mv = -15.02, ig_input_pa = 25.29, ig_replica_pa = 21.24, i_sink_pa = 25.63, sink_ratio = 1.013, r_switch_off_gohm = 1720, idd_pr_na = 6.405, idd_bias_na = 210.5, idd_two_pr_na = 12.81, v_vbp = 0.8401, v_vrz = 0.4156, v_vpr = 0.323, v_vlk = 0.1343, r_pr_gohm = 15.61, f_low_hz = 50.98, r_switch_on_kohm = 9.945, a_reset = 0.45, a_released = 0.4496, a_settled = 0.4351, inject_mv = -0.4192, shift_settled_mv = -14.94, v1_mv = 194.8, i1_pa = 11.69, i3_pa = 0.04131, hd3_out_db = -85, dc_walk_mv = -1.785

## pr, ff MOS, wcs res and cap

Command: `signoff sim signoff/telota.toml pr --corner ff --out build/crossings/pr_passives, then run.sp with res_wcs and cap_wcs`

shift_mv = -16.37, ig_input_pa = 25.29, ig_replica_pa = 21.29, i_sink_pa = 25.69, sink_ratio = 1.016, r_switch_off_gohm = 1720, idd_pr_na = 6.562, idd_bias_na = 211.4, idd_two_pr_na = 13.12, v_vbp = 1.08, v_vrz = 0.4163, v_vpr = 0.3232, v_vlk = 0.1345, r_pr_gohm = 16.17, f_low_hz = 49.22, r_switch_on_kohm = 5.666, a_reset = 0.4501, a_released = 0.4462, a_settled = 0.4338, inject_mv = -3.824, shift_settled_mv = -16.16, v1_mv = 196.4, i1_pa = 11.36, i3_pa = 0.02854, hd3_out_db = -88.28, dc_walk_mv = -2.091
