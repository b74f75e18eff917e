# Crossing runs

Written by `make crossings` (telota/crossings.py) from the runs listed below, at commit ff44be8. Each row is one run of a block's shortest bench outside the three corners of the configuration.

## olgain, ss, 70 C

Command: `signoff sim signoff/telota.toml olgain --corner ss --out build/crossings/olgain_ss_temp=70 --at temp=70`

adm_db = 69.94, ugf_hz = 2.069e+06

## olgain, ff, 1.08 V, 0 C

Command: `signoff sim signoff/telota.toml olgain --corner ff --out build/crossings/olgain_ff_vdd=1.08_temp=0 --at vdd=1.08 --at temp=0`

adm_db = 71.66, ugf_hz = 4.114e+06

## olgain, ff, 1.08 V, 70 C

Command: `signoff sim signoff/telota.toml olgain --corner ff --out build/crossings/olgain_ff_vdd=1.08_temp=70 --at vdd=1.08 --at temp=70`

adm_db = 69.75, ugf_hz = 2.961e+06

## olgain, ff MOS, wcs res and cap

Command: `signoff sim signoff/telota.toml olgain --corner ff --out build/crossings/olgain_passives, then run.sp with res_wcs and cap_wcs`

adm_db = 69.88, ugf_hz = 2.67e+06

## closed, ss, 70 C

Command: `signoff sim signoff/telota.toml closed --corner ss --out build/crossings/closed_ss_temp=70 --at temp=70`

drift_p_mv = 0.2457, drift_n_mv = 0.3516, shift_p = 0.04959, shift_n = 0.04948, move_p_mv = 0.5358, move_n_mv = 0.424, tail_vds = 0.2429, shift_mv = 49.59, shift_n_mv = 49.48, outp_v = 0.4514, outn_v = 0.4513, tail_vds_mv = 242.9, gain_1k_db = 19.96, f_low_hz = 36.66, f_high_hz = 4.188e+04

## closed, ff, 1.08 V, 0 C

Command: `signoff sim signoff/telota.toml closed --corner ff --out build/crossings/closed_ff_vdd=1.08_temp=0 --at vdd=1.08 --at temp=0`

drift_p_mv = 0.318, drift_n_mv = 0.5503, shift_p = 0.08748, shift_n = 0.08746, move_p_mv = 2.285, move_n_mv = 2.277, tail_vds = 0.2473, shift_mv = 87.48, shift_n_mv = 87.46, outp_v = 0.4514, outn_v = 0.4514, tail_vds_mv = 247.3, gain_1k_db = 19.94, f_low_hz = 87.89, f_high_hz = 5.602e+04

## closed, ff, 1.08 V, 70 C

Command: `signoff sim signoff/telota.toml closed --corner ff --out build/crossings/closed_ff_vdd=1.08_temp=70 --at vdd=1.08 --at temp=70`

drift_p_mv = 0.03784, drift_n_mv = 0.001153, shift_p = 0.07718, shift_n = 0.07709, move_p_mv = 1.35, move_n_mv = 1.262, tail_vds = 0.3121, shift_mv = 77.18, shift_n_mv = 77.09, outp_v = 0.4505, outn_v = 0.4504, tail_vds_mv = 312.1, gain_1k_db = 19.94, f_low_hz = 72.73, f_high_hz = 4.771e+04

## closed, ff MOS, wcs res and cap

Command: `signoff sim signoff/telota.toml closed --corner ff --out build/crossings/closed_passives, then run.sp with res_wcs and cap_wcs`

drift_p_mv = 0.07717, drift_n_mv = 0.08216, shift_p = 0.08137, shift_n = 0.08151, move_p_mv = 0.2377, move_n_mv = 0.3731, tail_vds = 0.5478, shift_mv = 81.37, shift_n_mv = 81.51, outp_v = 0.4501, outn_v = 0.4502, tail_vds_mv = 547.8, gain_1k_db = 19.95, f_low_hz = 56.05, f_high_hz = 4.018e+04

## pr, ss, 70 C

Command: `signoff sim signoff/telota.toml pr --corner ss --out build/crossings/pr_ss_temp=70 --at temp=70`

shift_mv = 72.73, ig_input_pa = 3.887, r_switch_off_gohm = 1.958e+04, idd_pr_na = 19.5, idd_bias_na = 205.4, idd_two_pr_na = 39, v_vbp = 0.7443, v_vrz = 0.6031, v_vpr = 0.1691, i_element_sink_na = 0.983, i_follower_na = -0.966, ig_element_pa = 0.01276, r_pr_gohm = 19.2, f_low_hz = 41.44, r_switch_on_kohm = 18.43, a_reset = 0.45, a_released = 0.4483, a_settled = 0.5227, inject_mv = -1.688, shift_settled_mv = 72.7, v1_mv = 198.9, i1_pa = 10.1, i3_pa = 0.08196, hd3_out_db = -79.23, dc_walk_mv = -0.5894

## pr, ff, 1.08 V, 0 C

Command: `signoff sim signoff/telota.toml pr --corner ff --out build/crossings/pr_ff_vdd=1.08_temp=0 --at vdd=1.08 --at temp=0`

shift_mv = 189.7, ig_input_pa = 21.09, r_switch_off_gohm = 1612, idd_pr_na = 20.36, idd_bias_na = 206.7, idd_two_pr_na = 40.71, v_vbp = 0.7868, v_vrz = 0.4992, v_vpr = 0.1447, i_element_sink_na = 1.181, i_follower_na = -0.8514, ig_element_pa = 0.04368, r_pr_gohm = 10, f_low_hz = 79.56, r_switch_on_kohm = 8.824, a_reset = 0.45, a_released = 0.4474, a_settled = 0.6398, inject_mv = -2.631, shift_settled_mv = 189.8, v1_mv = 197.9, i1_pa = 18.86, i3_pa = 0.02135, hd3_out_db = -90.87, dc_walk_mv = 7.287

## pr, ff, 1.08 V, 70 C

Command: `signoff sim signoff/telota.toml pr --corner ff --out build/crossings/pr_ff_vdd=1.08_temp=70 --at vdd=1.08 --at temp=70`

shift_mv = 251.7, ig_input_pa = 23.24, r_switch_off_gohm = 660.7, idd_pr_na = 21.93, idd_bias_na = 207.9, idd_two_pr_na = 43.85, v_vbp = 0.8401, v_vrz = 0.4156, v_vpr = 0.08999, i_element_sink_na = 1.243, i_follower_na = -0.946, ig_element_pa = -0.2437, r_pr_gohm = 11.94, f_low_hz = 66.67, r_switch_on_kohm = 9.946, a_reset = 0.45, a_released = 0.4472, a_settled = 0.7019, inject_mv = -2.791, shift_settled_mv = 251.9, v1_mv = 198.1, i1_pa = 15.49, i3_pa = 0.1006, hd3_out_db = -77.41, dc_walk_mv = 4.341

## pr, ff MOS, wcs res and cap

Command: `signoff sim signoff/telota.toml pr --corner ff --out build/crossings/pr_passives, then run.sp with res_wcs and cap_wcs`

shift_mv = 264, ig_input_pa = 23.24, r_switch_off_gohm = 631.2, idd_pr_na = 22.47, idd_bias_na = 208.9, idd_two_pr_na = 44.94, v_vbp = 1.08, v_vrz = 0.4164, v_vpr = 0.09015, i_element_sink_na = 1.248, i_follower_na = -0.9966, ig_element_pa = -0.2582, r_pr_gohm = 12.59, f_low_hz = 63.21, r_switch_on_kohm = 5.667, a_reset = 0.4501, a_released = 0.4463, a_settled = 0.714, inject_mv = -3.764, shift_settled_mv = 264, v1_mv = 198.7, i1_pa = 14.3, i3_pa = 0.07987, hd3_out_db = -79.44, dc_walk_mv = 7.247
