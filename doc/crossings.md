# Nukar corner crossings

This file is written by `make crossings` (tools/crossings.py) from one `signoff sim` run of every bench of the channel at each crossing below, with nukar_front simulated from its extraction and the other blocks from their schematics, and no mismatch samples. Do not edit it by hand. The verdicts are signoff's own, against the channel's rows.

The crossings are the corners that the specification's ranges allow beyond the five signed-off ones.

| Crossing | Transistors, supply, temperature, passives |
|---|---|
| ss_0c_1v70 | ss transistors, 1.7 V, 0 C, high passives |
| ff_70c_1v70 | ff transistors, 1.7 V, 70 C, low passives |
| ss_0c_1v70_passives_low | ss transistors, 1.7 V, 0 C, low passives |
| ff_70c_1v90_passives_high | ff transistors, 1.9 V, 70 C, high passives |

Rows missed over all crossings: 24.

## 1. ss_0c_1v70

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.3156, peak_v=1.2342..1.2342, tmax_s=1.0596e-06..1.06e-06, pulse_mv=81.413, tpeak_ns=56.85, pulse_stored_mv=81.4, tpeak_stored_ns=57.25 | function_typical met: 81.413 mV (at least 72) at ss_0c_1v70<br>function met: 81.413 mV (at least 72) at ss_0c_1v70 |
| enc | base_v=1.1918, peak_v=1.1101, tmax_s=1.0594e-06, enc_e=653.14, r1_noise_uv=157.19, share_csa_pct=35.78, share_feedback_pct=6.908, share_ota1_pct=27.37, share_shaper_pct=13.58, share_ota2_pct=9.273, share_leakage_pct=6.711, share_bias_pct=0.2725, share_calibration_pct=0.02069, share_bench_pct=0.08531, share_sum_pct=100 | enc met: 653.14 e (at most 1000) at ss_0c_1v70<br>enc_stretch met: 653.14 e (at most 700) at ss_0c_1v70<br>poly_noise met: 157.1926 uV (at least 1) at ss_0c_1v70<br>noise_share_sum met: 100 % (at least 99, at most 101) at ss_0c_1v70 |
| peak | base_v=1.3156, peak_v=1.2342..1.2342, tmax_s=1.0596e-06..1.06e-06, tpeak_ns=56.8, tpeak_stored_ns=57.3 | peaking_time met: 56.8 ns (at least 42.5, at most 57.5) at ss_0c_1v70 |
| undershoot | ileak=0: base_v=1.3156, peak_v=0.90471, tmax_s=1.0581e-06, over_v=1.3158, undershoot_pct=0.03115<br>ileak=100n: base_v=1.1918, peak_v=0.77887, tmax_s=1.0586e-06, over_v=1.1918, undershoot_pct=0.01114 | undershoot met: 0.03114959 % (at most 2) at ss_0c_1v70 ileak=0; 2 values from 0.01114 to 0.03115 |
| leakage | base_v=1.1918..1.3156, peak_v=1.1101..1.2342, tmax_s=1.0594e-06..1.0596e-06, gain_mv_fc=20.353..20.43, baseline_shift_mv=123.85, gain_shift_pct=0.37488 | baseline_shift met: 123.85 mV (at most 300) at ss_0c_1v70<br>gain_shift met: 0.3748796 % (at most 5) at ss_0c_1v70<br>gain met: 20.35325 mV/fC (at least 18) at ss_0c_1v70; 2 values from 20.353 to 20.43 |
| inl | ileak=0: base_v=1.3156, peak_v=0.90469..1.3055, base_stored_v=1.3156, peak_stored_v=0.90486..1.3055, inl_pct=0.093115, inl_stored_pct=0.087744<br>ileak=100n: base_v=1.1918, peak_v=0.77884..1.1816, base_stored_v=1.1918, peak_stored_v=0.77888..1.1816, inl_pct=0.19214, inl_stored_pct=0.20508 | inl met: 0.192137 % (at most 1) at ss_0c_1v70 ileak=100n; 2 values from 0.093115 to 0.19214<br>inl_stored met: 0.2050818 % (at most 1) at ss_0c_1v70 ileak=100n; 2 values from 0.087744 to 0.20508 |
| power | supply_a=-0.00014139, power_uw=240.37 | power met: 240.3673 uW (at most 500) at ss_0c_1v70<br>power_budget met: 240.3673 uW (at most 350) at ss_0c_1v70 |
| stab_csa | crossover_hz=1.9609e+07, phase_deg=-81.249, loop_3mhz_db=10.544, pm_deg=98.751 | pm_csa met: 98.75131 deg (at least 60) at ss_0c_1v70 |
| stab_stage1 | crossover_hz=8.7277e+06, phase_deg=-85.707, loop_3mhz_db=8.0054, pm_deg=94.293 | pm_stage1 met: 94.2931 deg (at least 60) at ss_0c_1v70 |
| stab_stage2 | crossover_hz=1.1474e+07, phase_deg=-111.08, loop_3mhz_db=14.683, pm_deg=68.922 | pm_stage2 met: 68.9224 deg (at least 60) at ss_0c_1v70 |
| dc | vg_v=0.28619, mf_isat_na=207.45, ota2_offset_mv=4.856, mf_vsd_mv=64.906, headroom_csa_mv=168.25, headroom_csa_peak_mv=153.61, headroom_replica_mv=233.4, headroom_replica_peak_mv=215.4, headroom_ota1_mv=120.6, headroom_ota1_peak_mv=101.08, headroom_ota2_mv=109.68, headroom_ota2_peak_mv=54.419, headroom_level_shift_mv=462.24, headroom_level_shift_peak_mv=365.41, headroom_bias_mv=314.83, headroom_bias_peak_mv=314.83, cap_knee_v=0.24053, sum_offset_mv=1.9993, cap_vov_mv=286.66 | replica_gate met: 0.2861908 V (at least 0.15) at ss_0c_1v70<br>feedback_drop met: 64.90607 mV (at most 150) at ss_0c_1v70<br>feedback_saturation met: 207.4522 nA (at least 200) at ss_0c_1v70<br>copy_offset met: 1.9993 mV (at most 5) at ss_0c_1v70<br>headroom_csa met: 168.2538 mV (at least 100) at ss_0c_1v70<br>headroom_csa_peak met: 153.6071 mV (at least 50) at ss_0c_1v70<br>headroom_replica met: 233.3954 mV (at least 100) at ss_0c_1v70<br>headroom_replica_peak met: 215.4025 mV (at least 50) at ss_0c_1v70<br>headroom_ota1 met: 120.5958 mV (at least 100) at ss_0c_1v70<br>headroom_ota1_peak met: 101.0777 mV (at least 50) at ss_0c_1v70<br>headroom_ota2 met: 109.6825 mV (at least 100) at ss_0c_1v70<br>headroom_ota2_peak met: 54.41875 mV (at least 50) at ss_0c_1v70<br>headroom_level_shift met: 462.2414 mV (at least 100) at ss_0c_1v70<br>headroom_level_shift_peak met: 365.4146 mV (at least 50) at ss_0c_1v70<br>headroom_bias met: 314.8326 mV (at least 100) at ss_0c_1v70<br>headroom_bias_peak met: 314.825 mV (at least 50) at ss_0c_1v70<br>capacitor_overdrive met: 286.656 mV (at least 0) at ss_0c_1v70 |
| powerup | generator_a=9.3929e-07, base_v=1.3157, peak_v=1.234, tmax_s=0.00010006, pulse_mv=81.673, tpeak_ns=56.75, generator_ua=0.93929 | powerup_pulse met: 81.673 mV (at least 72) at ss_0c_1v70<br>powerup_peak met: 56.75 ns (at least 42.5, at most 57.5) at ss_0c_1v70<br>generator_current met: 0.9392858 uA (at least 0.8, at most 1.7) at ss_0c_1v70 |
| trim | base_v=1.3142..1.3166, peak_v=1.2327..1.2399, tmax_s=1.0477e-06..1.0711e-06, tpeak_code0_ns=68.4, gain_code0_mv_fc=20.37, tpeak_code1_ns=66.9, gain_code1_mv_fc=20.382, tpeak_code2_ns=65.5, gain_code2_mv_fc=20.36, tpeak_code3_ns=64, gain_code3_mv_fc=20.335, tpeak_code4_ns=62.6, gain_code4_mv_fc=20.317, tpeak_code7_ns=57.9, gain_code7_mv_fc=20.099, tpeak_code8_ns=56.8, gain_code8_mv_fc=20.353, tpeak_code15_ns=44.9, gain_code15_mv_fc=19.166, tpeak_step_ns=1.1, trim_span_ns=23.5, gain_spread_pct=6.0279 | trim_order met: 1.1 ns (at least 0.1) at ss_0c_1v70<br>trim_gain_spread missed: 6.027934 % (at most 1) at ss_0c_1v70 |
| sensor | base_v=1.3156, peak_v=1.2297..1.2385, tmax_s=1.058e-06..1.061e-06, pulse_2pf_mv=85.969, tpeak_2pf_ns=55.25, pulse_3pf_mv=81.413, pulse_4pf_mv=77.159, tpeak_4pf_ns=58.25, gain_change_pct=5.5962 | sensor_gain_change missed: 5.596158 % (at most 5) at ss_0c_1v70 |
| supply | psrr_db=-0.54329..-0.54329, psrr_at_hz=1.2589e+06..1.2589e+06, psrr_1mhz_db=-0.58368..-0.58368, psrr_ground_db=39.404, psrr_ground_1mhz_db=27.263 | supply_rejection met: -0.543285 dB (at most 0) at ss_0c_1v70; 2 values from -0.54329 to -0.54329 |
| crosstalk | struck_base_v=1.3155, struck_peak_v=0.9046, struck_tmax_s=1.058e-06, neighbour_base_v=1.3155, neighbour_high_v=1.3321, neighbour_low_v=1.286, neighbour_at_v=1.2921, crosstalk_pct=5.7051, crosstalk_peak_pct=7.183, struck_mv=410.93, neighbour_mv=-23.444 | crosstalk missed: 5.705127 % (at most 5) at ss_0c_1v70 |
| load | base_v=1.3156, peak_v=1.2309..1.2421, tmax_s=1.055e-06..1.0662e-06, load_tpeak_shift_ns=6.7, load_gain_change_pct=-9.6962 | no row |
| calibration | excursion_base=1.3156, excursion_rest=-1.2332e-08, excursion_high=-6.8736e-09, excursion_low=-1.5932e-08, off_mv=5.4581e-06, base_v=1.3156, peak_v=1.2342..1.2351, tmax_s=1.0596e-06, sensor_mv=81.413, sensor_tpeak_ns=56.8, charge_rest=1.5999, charge_final=1.6999, charge_area=8.4719e-08, cal_mv=80.529, cal_tpeak_ns=56.809, charge_delay_ns=2.741, cal_ratio_pct=-1.0858, cal_peak_shift_ns=0.0090452, cal_off_pct=6.7778e-06 | cal_ratio met: -1.085822 % (at least -3, at most 3) at ss_0c_1v70<br>cal_peak_shift met: 0.009045181 ns (at least -1, at most 1) at ss_0c_1v70<br>cal_off met: 6.777807e-06 % (at most 0.5) at ss_0c_1v70 |
| calibration_enable | plate_before_v=1.6999, excursion_base=1.3157, excursion_rest=-3.6276e-07, excursion_high=3.6265e-05, excursion_low=-6.3894e-05, base_v=1.3157, peak_v=1.2339, tmax_s=0.00010406, plate_before_mv=1699.9, enable_mv=0.063531, pulse_mv=81.731, cal_enable_pct=0.077732 | cal_enable met: 0.07773181 % (at most 0.5) at ss_0c_1v70 |
| calibration_enc | base_v=1.1917, peak_v=1.1098..1.11, tmax_s=1.0594e-06, enc_cal_e=653.09, enc_bare_e=650.37, enc_cal_rise_pct=0.41812 | enc_cal met: 0.4181239 % (at most 2) at ss_0c_1v70 |
| model | enc_error_pct=0.40045, enc_difference_pct=-0.40045, enc_e=650.52, enc_channel_e=653.14, enc_amplifier_e=463.55, enc_shaper_e=456.4, enc_parallel_e=238.39, enc_series_e=389.2, enc_flicker_e=81.074, noise_in_pa=0.26033, noise_en_nv=3.3472, noise_af_v2=3.1342e-12, input_cap_pf=4.0291, tpeak_ns=56.5, shape_fi=0.37965, shape_fv=1.2037, shape_fvf=3.3047, ballistic=0.99827, sum_cap_pf=0.46308, rate_peak_shift_pct=6.0023 | model_enc met: 0.400449 % (at most 10) at ss_0c_1v70<br>rate_peak_shift missed: 6.00235 % (at most 1) at ss_0c_1v70<br>model_own_enc met: 650.525 e (at most 1000) at ss_0c_1v70 |
| trim_search | trim_code=12, trimmed_peak_ns=50.6, code8_peak_ns=56.8, trim_runs=4 | trimmed_peaking_time met: 50.6 ns (at least 48.5, at most 51.5) at ss_0c_1v70 |

## 2. ff_70c_1v70

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.2385, peak_v=1.1551..1.1551, tmax_s=1.0464e-06..1.0468e-06, pulse_mv=83.388, tpeak_ns=43.65, pulse_stored_mv=83.378, tpeak_stored_ns=44.05 | function_typical met: 83.388 mV (at least 72) at ff_70c_1v70<br>function met: 83.388 mV (at least 72) at ff_70c_1v70 |
| enc | base_v=1.1329, peak_v=1.0482, tmax_s=1.0464e-06, enc_e=764.2, r1_noise_uv=192.37, share_csa_pct=39.72, share_feedback_pct=6.385, share_ota1_pct=26.42, share_shaper_pct=15.57, share_ota2_pct=7.593, share_leakage_pct=3.952, share_bias_pct=0.2683, share_calibration_pct=0.01826, share_bench_pct=0.07482, share_sum_pct=100 | enc met: 764.202 e (at most 1000) at ff_70c_1v70<br>enc_stretch missed: 764.202 e (at most 700) at ff_70c_1v70<br>poly_noise met: 192.3694 uV (at least 1) at ff_70c_1v70<br>noise_share_sum met: 100 % (at least 99, at most 101) at ff_70c_1v70 |
| peak | base_v=1.2385, peak_v=1.1551..1.1551, tmax_s=1.0464e-06..1.0468e-06, tpeak_ns=43.7, tpeak_stored_ns=44.1 | peaking_time met: 43.7 ns (at least 42.5, at most 57.5) at ff_70c_1v70 |
| undershoot | ileak=0: base_v=1.2385, peak_v=0.81661, tmax_s=1.0461e-06, over_v=1.2386, undershoot_pct=0.021571<br>ileak=100n: base_v=1.1329, peak_v=0.70954, tmax_s=1.0461e-06, over_v=1.133, undershoot_pct=0.015115 | undershoot met: 0.02157095 % (at most 2) at ff_70c_1v70 ileak=0; 2 values from 0.015115 to 0.021571 |
| leakage | base_v=1.1329..1.2385, peak_v=1.0482..1.1551, tmax_s=1.0464e-06, gain_mv_fc=20.847..21.177, baseline_shift_mv=105.52, gain_shift_pct=1.582 | baseline_shift met: 105.52 mV (at most 300) at ff_70c_1v70<br>gain_shift met: 1.582002 % (at most 5) at ff_70c_1v70<br>gain met: 20.847 mV/fC (at least 18) at ff_70c_1v70; 2 values from 20.847 to 21.177 |
| inl | ileak=0: base_v=1.2385, peak_v=0.81662..1.2281, base_stored_v=1.2385, peak_stored_v=0.81664..1.2281, inl_pct=0.1584, inl_stored_pct=0.16083<br>ileak=100n: base_v=1.1329, peak_v=0.70955..1.1224, base_stored_v=1.1329, peak_stored_v=0.70956..1.1224, inl_pct=0.25888, inl_stored_pct=0.25732 | inl met: 0.2588832 % (at most 1) at ff_70c_1v70 ileak=100n; 2 values from 0.1584 to 0.25888<br>inl_stored met: 0.2573243 % (at most 1) at ff_70c_1v70 ileak=100n; 2 values from 0.16083 to 0.25732 |
| power | supply_a=-0.0002233, power_uw=379.61 | power met: 379.6114 uW (at most 500) at ff_70c_1v70<br>power_budget missed: 379.6114 uW (at most 350) at ff_70c_1v70 |
| stab_csa | crossover_hz=1.9852e+07, phase_deg=-73.221, loop_3mhz_db=10.927, pm_deg=106.78 | pm_csa met: 106.7788 deg (at least 60) at ff_70c_1v70 |
| stab_stage1 | crossover_hz=1.1202e+07, phase_deg=-79.153, loop_3mhz_db=9.5086, pm_deg=100.85 | pm_stage1 met: 100.8472 deg (at least 60) at ff_70c_1v70 |
| stab_stage2 | crossover_hz=1.7005e+07, phase_deg=-107.36, loop_3mhz_db=18.39, pm_deg=72.64 | pm_stage2 met: 72.6398 deg (at least 60) at ff_70c_1v70 |
| dc | vg_v=0.70819, mf_isat_na=368.74, ota2_offset_mv=2.2561, mf_vsd_mv=53.919, headroom_csa_mv=122.01, headroom_csa_peak_mv=171.65, headroom_replica_mv=282.49, headroom_replica_peak_mv=282.49, headroom_ota1_mv=117.59, headroom_ota1_peak_mv=27.158, headroom_ota2_mv=126.74, headroom_ota2_peak_mv=44.548, headroom_level_shift_mv=165.39, headroom_level_shift_peak_mv=74.684, headroom_bias_mv=131.51, headroom_bias_peak_mv=131.49, cap_knee_v=0.38482, sum_offset_mv=3.3216, cap_vov_mv=255.02 | replica_gate met: 0.7081947 V (at least 0.15) at ff_70c_1v70<br>feedback_drop met: 53.9193 mV (at most 150) at ff_70c_1v70<br>feedback_saturation met: 368.7396 nA (at least 200) at ff_70c_1v70<br>copy_offset met: 3.32163 mV (at most 5) at ff_70c_1v70<br>headroom_csa met: 122.0091 mV (at least 100) at ff_70c_1v70<br>headroom_csa_peak met: 171.6477 mV (at least 50) at ff_70c_1v70<br>headroom_replica met: 282.4862 mV (at least 100) at ff_70c_1v70<br>headroom_replica_peak met: 282.4853 mV (at least 50) at ff_70c_1v70<br>headroom_ota1 met: 117.5938 mV (at least 100) at ff_70c_1v70<br>headroom_ota1_peak missed: 27.15767 mV (at least 50) at ff_70c_1v70<br>headroom_ota2 met: 126.7416 mV (at least 100) at ff_70c_1v70<br>headroom_ota2_peak missed: 44.54758 mV (at least 50) at ff_70c_1v70<br>headroom_level_shift met: 165.387 mV (at least 100) at ff_70c_1v70<br>headroom_level_shift_peak met: 74.68359 mV (at least 50) at ff_70c_1v70<br>headroom_bias met: 131.5143 mV (at least 100) at ff_70c_1v70<br>headroom_bias_peak met: 131.4911 mV (at least 50) at ff_70c_1v70<br>capacitor_overdrive met: 255.0246 mV (at least 0) at ff_70c_1v70 |
| powerup | generator_a=1.4301e-06, base_v=1.2385, peak_v=1.1549, tmax_s=0.00010005, pulse_mv=83.594, tpeak_ns=43.65, generator_ua=1.4301 | powerup_pulse met: 83.594 mV (at least 72) at ff_70c_1v70<br>powerup_peak met: 43.65 ns (at least 42.5, at most 57.5) at ff_70c_1v70<br>generator_current met: 1.430066 uA (at least 0.8, at most 1.7) at ff_70c_1v70 |
| trim | base_v=1.2384..1.2385, peak_v=1.1551..1.1607, tmax_s=1.037e-06..1.0561e-06, tpeak_code0_ns=53.3, gain_code0_mv_fc=20.826, tpeak_code1_ns=52.2, gain_code1_mv_fc=20.809, tpeak_code2_ns=51, gain_code2_mv_fc=20.791, tpeak_code3_ns=49.9, gain_code3_mv_fc=20.733, tpeak_code4_ns=48.6, gain_code4_mv_fc=20.768, tpeak_code7_ns=44.9, gain_code7_mv_fc=20.465, tpeak_code8_ns=43.7, gain_code8_mv_fc=20.848, tpeak_code15_ns=34.2, gain_code15_mv_fc=19.459, tpeak_step_ns=1.1, trim_span_ns=19.1, gain_spread_pct=6.7459 | trim_order met: 1.1 ns (at least 0.1) at ff_70c_1v70<br>trim_gain_spread missed: 6.745931 % (at most 1) at ff_70c_1v70 |
| sensor | base_v=1.2385, peak_v=1.15..1.1598, tmax_s=1.0452e-06..1.0476e-06, pulse_2pf_mv=88.484, tpeak_2pf_ns=42.45, pulse_3pf_mv=83.388, pulse_4pf_mv=78.696, tpeak_4pf_ns=44.85, gain_change_pct=6.1112 | sensor_gain_change missed: 6.111191 % (at most 5) at ff_70c_1v70 |
| supply | psrr_db=-0.71982..-0.71982, psrr_at_hz=1.7783e+06..1.7783e+06, psrr_1mhz_db=-0.9338, psrr_ground_db=39.578, psrr_ground_1mhz_db=25.895 | supply_rejection met: -0.7198229 dB (at most 0) at ff_70c_1v70; 2 values from -0.71982 to -0.71982 |
| crosstalk | struck_base_v=1.2383, struck_peak_v=0.81633, struck_tmax_s=1.0458e-06, neighbour_base_v=1.2383, neighbour_high_v=1.2536, neighbour_low_v=1.2062, neighbour_at_v=1.2135, crosstalk_pct=5.8752, crosstalk_peak_pct=7.6022, struck_mv=421.99, neighbour_mv=-24.793 | crosstalk missed: 5.875189 % (at most 5) at ff_70c_1v70 |
| load | base_v=1.2385, peak_v=1.1533..1.1607, tmax_s=1.0434e-06..1.0513e-06, load_tpeak_shift_ns=4.9, load_gain_change_pct=-6.6783 | no row |
| calibration | excursion_base=1.2385, excursion_rest=-1.1142e-07, excursion_high=-1.1087e-07, excursion_low=-1.2609e-06, off_mv=0.0011494, base_v=1.2385, peak_v=1.1551..1.1556, tmax_s=1.0464e-06, sensor_mv=83.39, sensor_tpeak_ns=43.7, charge_rest=1.5998, charge_final=1.6998, charge_area=8.4721e-08, cal_mv=82.897, cal_tpeak_ns=43.769, charge_delay_ns=2.6806, cal_ratio_pct=-0.5912, cal_peak_shift_ns=0.069446, cal_off_pct=0.0013866 | cal_ratio met: -0.591198 % (at least -3, at most 3) at ff_70c_1v70<br>cal_peak_shift met: 0.06944639 ns (at least -1, at most 1) at ff_70c_1v70<br>cal_off met: 0.0013866 % (at most 0.5) at ff_70c_1v70 |
| calibration_enable | plate_before_v=1.6998, excursion_base=1.2385, excursion_rest=-5.6166e-08, excursion_high=4.1089e-05, excursion_low=-7.4407e-05, base_v=1.2385, peak_v=1.1549, tmax_s=0.00010405, plate_before_mv=1699.8, enable_mv=0.074351, pulse_mv=83.591, cal_enable_pct=0.088946 | cal_enable met: 0.08894615 % (at most 0.5) at ff_70c_1v70 |
| calibration_enc | base_v=1.1328, peak_v=1.0479..1.0481, tmax_s=1.0464e-06, enc_cal_e=764.13, enc_bare_e=760.72, enc_cal_rise_pct=0.44864 | enc_cal met: 0.4486414 % (at most 2) at ff_70c_1v70 |
| model | enc_error_pct=0.94047, enc_difference_pct=-0.94047, enc_e=757.01, enc_channel_e=764.2, enc_amplifier_e=544.53, enc_shaper_e=525.89, enc_parallel_e=237.9, enc_series_e=481.85, enc_flicker_e=87.958, noise_in_pa=0.29032, noise_en_nv=3.5462, noise_af_v2=3.4132e-12, input_cap_pf=4.2123, tpeak_ns=43.5, shape_fi=0.39406, shape_fv=1.1555, shape_fvf=3.2612, ballistic=0.99723, sum_cap_pf=0.37132, rate_peak_shift_pct=4.8506 | model_enc met: 0.940468 % (at most 10) at ff_70c_1v70<br>rate_peak_shift missed: 4.8506 % (at most 1) at ff_70c_1v70<br>model_own_enc met: 757.015 e (at most 1000) at ff_70c_1v70 |
| trim_search | trim_code=3, trimmed_peak_ns=49.9, code8_peak_ns=43.7, trim_runs=4 | trimmed_peaking_time met: 49.9 ns (at least 48.5, at most 51.5) at ff_70c_1v70 |

## 3. ss_0c_1v70_passives_low

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.3266, peak_v=1.2428..1.2428, tmax_s=1.0438e-06..1.0442e-06, pulse_mv=83.753, tpeak_ns=41.05, pulse_stored_mv=83.736, tpeak_stored_ns=41.45 | function_typical met: 83.753 mV (at least 72) at ss_0c_1v70_passives_low<br>function met: 83.753 mV (at least 72) at ss_0c_1v70_passives_low |
| enc | base_v=1.2331, peak_v=1.1492, tmax_s=1.0436e-06, enc_e=654.31, r1_noise_uv=161.2, share_csa_pct=40.69, share_feedback_pct=6.073, share_ota1_pct=24.97, share_shaper_pct=12.98, share_ota2_pct=10.01, share_leakage_pct=4.877, share_bias_pct=0.2891, share_calibration_pct=0.02847, share_bench_pct=0.08477, share_sum_pct=100 | enc met: 654.3053 e (at most 1000) at ss_0c_1v70_passives_low<br>enc_stretch met: 654.3053 e (at most 700) at ss_0c_1v70_passives_low<br>poly_noise met: 161.1971 uV (at least 1) at ss_0c_1v70_passives_low<br>noise_share_sum met: 100 % (at least 99, at most 101) at ss_0c_1v70_passives_low |
| peak | base_v=1.3266, peak_v=1.2428..1.2428, tmax_s=1.0437e-06..1.0441e-06, tpeak_ns=41, tpeak_stored_ns=41.4 | peaking_time missed: 41 ns (at least 42.5, at most 57.5) at ss_0c_1v70_passives_low |
| undershoot | ileak=0: base_v=1.3266, peak_v=0.90551, tmax_s=1.0431e-06, over_v=1.3267, undershoot_pct=0.038712<br>ileak=100n: base_v=1.2331, peak_v=0.81069, tmax_s=1.0431e-06, over_v=1.2332, undershoot_pct=0.014676 | undershoot met: 0.03871216 % (at most 2) at ss_0c_1v70_passives_low ileak=0; 2 values from 0.014676 to 0.038712 |
| leakage | base_v=1.2331..1.3266, peak_v=1.1492..1.2428, tmax_s=1.0436e-06..1.0438e-06, gain_mv_fc=20.938..20.988, baseline_shift_mv=93.43, gain_shift_pct=0.23784 | baseline_shift met: 93.43 mV (at most 300) at ss_0c_1v70_passives_low<br>gain_shift met: 0.2378428 % (at most 5) at ss_0c_1v70_passives_low<br>gain met: 20.93825 mV/fC (at least 18) at ss_0c_1v70_passives_low; 2 values from 20.938 to 20.988 |
| inl | ileak=0: base_v=1.3266, peak_v=0.90552..1.3162, base_stored_v=1.3266, peak_stored_v=0.90574..1.3162, inl_pct=0.045996, inl_stored_pct=0.04353<br>ileak=100n: base_v=1.2331, peak_v=0.81071..1.2227, base_stored_v=1.2331, peak_stored_v=0.81079..1.2227, inl_pct=0.14363, inl_stored_pct=0.16019 | inl met: 0.1436291 % (at most 1) at ss_0c_1v70_passives_low ileak=100n; 2 values from 0.045996 to 0.14363<br>inl_stored met: 0.1601877 % (at most 1) at ss_0c_1v70_passives_low ileak=100n; 2 values from 0.04353 to 0.16019 |
| power | supply_a=-0.00019058, power_uw=323.98 | power met: 323.9787 uW (at most 500) at ss_0c_1v70_passives_low<br>power_budget met: 323.9787 uW (at most 350) at ss_0c_1v70_passives_low |
| stab_csa | crossover_hz=2.1953e+07, phase_deg=-73.998, loop_3mhz_db=12.058, pm_deg=106 | pm_csa met: 106.0022 deg (at least 60) at ss_0c_1v70_passives_low |
| stab_stage1 | crossover_hz=1.321e+07, phase_deg=-85, loop_3mhz_db=10.902, pm_deg=95 | pm_stage1 met: 95.00016 deg (at least 60) at ss_0c_1v70_passives_low |
| stab_stage2 | crossover_hz=1.7026e+07, phase_deg=-109.59, loop_3mhz_db=17.938, pm_deg=70.415 | pm_stage2 met: 70.4145 deg (at least 60) at ss_0c_1v70_passives_low |
| dc | vg_v=0.22774, mf_isat_na=275.04, ota2_offset_mv=4.9094, mf_vsd_mv=53.976, headroom_csa_mv=236.65, headroom_csa_peak_mv=222.25, headroom_replica_mv=170.68, headroom_replica_peak_mv=148.94, headroom_ota1_mv=116.78, headroom_ota1_peak_mv=95.896, headroom_ota2_mv=118.16, headroom_ota2_peak_mv=59.655, headroom_level_shift_mv=472.29, headroom_level_shift_peak_mv=384.84, headroom_bias_mv=190.18, headroom_bias_peak_mv=190.17, cap_knee_v=0.24053, sum_offset_mv=2.3131, cap_vov_mv=306.6 | replica_gate met: 0.2277444 V (at least 0.15) at ss_0c_1v70_passives_low<br>feedback_drop met: 53.97633 mV (at most 150) at ss_0c_1v70_passives_low<br>feedback_saturation met: 275.0385 nA (at least 200) at ss_0c_1v70_passives_low<br>copy_offset met: 2.31305 mV (at most 5) at ss_0c_1v70_passives_low<br>headroom_csa met: 236.6497 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_csa_peak met: 222.2476 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_replica met: 170.684 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_replica_peak met: 148.9361 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_ota1 met: 116.7814 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_ota1_peak met: 95.89598 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_ota2 met: 118.1625 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_ota2_peak met: 59.65475 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_level_shift met: 472.2881 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_level_shift_peak met: 384.8363 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_bias met: 190.1828 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_bias_peak met: 190.1738 mV (at least 50) at ss_0c_1v70_passives_low<br>capacitor_overdrive met: 306.6031 mV (at least 0) at ss_0c_1v70_passives_low |
| powerup | generator_a=1.263e-06, base_v=1.3266, peak_v=1.2424, tmax_s=0.00010004, pulse_mv=84.186, tpeak_ns=40.95, generator_ua=1.263 | powerup_pulse met: 84.186 mV (at least 72) at ss_0c_1v70_passives_low<br>powerup_peak missed: 40.95 ns (at least 42.5, at most 57.5) at ss_0c_1v70_passives_low<br>generator_current met: 1.263047 uA (at least 0.8, at most 1.7) at ss_0c_1v70_passives_low |
| trim | base_v=1.3252..1.3275, peak_v=1.2416..1.248, tmax_s=1.0351e-06..1.0522e-06, tpeak_code0_ns=49.5, gain_code0_mv_fc=20.892, tpeak_code1_ns=48.5, gain_code1_mv_fc=20.92, tpeak_code2_ns=47.4, gain_code2_mv_fc=20.909, tpeak_code3_ns=46.4, gain_code3_mv_fc=20.9, tpeak_code4_ns=45.3, gain_code4_mv_fc=20.876, tpeak_code7_ns=41.9, gain_code7_mv_fc=20.706, tpeak_code8_ns=41, gain_code8_mv_fc=20.938, tpeak_code15_ns=32.4, gain_code15_mv_fc=19.887, tpeak_step_ns=0.9, trim_span_ns=17.1, gain_spread_pct=5.0627 | trim_order met: 0.9 ns (at least 0.1) at ss_0c_1v70_passives_low<br>trim_gain_spread missed: 5.062748 % (at most 1) at ss_0c_1v70_passives_low |
| sensor | base_v=1.3266, peak_v=1.2374..1.2477, tmax_s=1.0426e-06..1.0448e-06, pulse_2pf_mv=89.12, tpeak_2pf_ns=39.85, pulse_3pf_mv=83.753, pulse_4pf_mv=78.831, tpeak_4pf_ns=42.05, gain_change_pct=6.4081 | sensor_gain_change missed: 6.408129 % (at most 5) at ss_0c_1v70_passives_low |
| supply | psrr_db=-0.29438..-0.29438, psrr_at_hz=3.1623e+06..3.1623e+06, psrr_1mhz_db=-0.69341..-0.69341, psrr_ground_db=39.517, psrr_ground_1mhz_db=24.89 | supply_rejection met: -0.2943805 dB (at most 0) at ss_0c_1v70_passives_low; 2 values from -0.29438 to -0.29438 |
| crosstalk | struck_base_v=1.3264, struck_peak_v=0.90519, struck_tmax_s=1.0428e-06, neighbour_base_v=1.3264, neighbour_high_v=1.3446, neighbour_low_v=1.2928, neighbour_at_v=1.2994, crosstalk_pct=6.4194, crosstalk_peak_pct=7.9873, struck_mv=421.25, neighbour_mv=-27.042 | crosstalk missed: 6.419399 % (at most 5) at ss_0c_1v70_passives_low |
| load | base_v=1.3266, peak_v=1.2402..1.2496, tmax_s=1.0408e-06..1.0483e-06, load_tpeak_shift_ns=4.5, load_gain_change_pct=-8.0761 | no row |
| calibration | excursion_base=1.3266, excursion_rest=-1.1641e-07, excursion_high=-1.0837e-07, excursion_low=-1.211e-07, off_mv=8.0425e-06, base_v=1.3266, peak_v=1.2428..1.2438, tmax_s=1.0437e-06, sensor_mv=83.753, sensor_tpeak_ns=41, charge_rest=1.5998, charge_final=1.6998, charge_area=8.4716e-08, cal_mv=82.764, cal_tpeak_ns=41.009, charge_delay_ns=2.7414, cal_ratio_pct=-1.1809, cal_peak_shift_ns=0.0086, cal_off_pct=9.7174e-06 | cal_ratio met: -1.180853 % (at least -3, at most 3) at ss_0c_1v70_passives_low<br>cal_peak_shift met: 0.0086 ns (at least -1, at most 1) at ss_0c_1v70_passives_low<br>cal_off met: 9.717389e-06 % (at most 0.5) at ss_0c_1v70_passives_low |
| calibration_enable | plate_before_v=1.6998, excursion_base=1.3266, excursion_rest=1.809e-07, excursion_high=5.0585e-05, excursion_low=-8.6871e-05, base_v=1.3266, peak_v=1.2424, tmax_s=0.00010404, plate_before_mv=1699.8, enable_mv=0.087052, pulse_mv=84.189, cal_enable_pct=0.1034 | cal_enable met: 0.1034006 % (at most 0.5) at ss_0c_1v70_passives_low |
| calibration_enc | base_v=1.233, peak_v=1.1488..1.1491, tmax_s=1.0436e-06, enc_cal_e=654.24, enc_bare_e=651.16, enc_cal_rise_pct=0.47193 | enc_cal met: 0.4719329 % (at most 2) at ss_0c_1v70_passives_low |
| model | enc_error_pct=0.86064, enc_difference_pct=-0.86064, enc_e=648.67, enc_channel_e=654.3, enc_amplifier_e=473.51, enc_shaper_e=443.35, enc_parallel_e=211.48, enc_series_e=415.58, enc_flicker_e=82.378, noise_in_pa=0.2712, noise_en_nv=3.0182, noise_af_v2=3.2021e-12, input_cap_pf=4.0622, tpeak_ns=40.9, shape_fi=0.37908, shape_fv=1.1982, shape_fvf=3.2746, ballistic=0.99663, sum_cap_pf=0.36684, rate_peak_shift_pct=4.2911 | model_enc met: 0.860635 % (at most 10) at ss_0c_1v70_passives_low<br>rate_peak_shift missed: 4.29108 % (at most 1) at ss_0c_1v70_passives_low<br>model_own_enc met: 648.674 e (at most 1000) at ss_0c_1v70_passives_low |
| trim_search | trim_code=0, trimmed_peak_ns=49.5, code8_peak_ns=41, trim_runs=5 | trimmed_peaking_time met: 49.5 ns (at least 48.5, at most 51.5) at ss_0c_1v70_passives_low |

## 4. ff_70c_1v90_passives_high

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.3779, peak_v=1.2952..1.2952, tmax_s=1.0628e-06..1.063e-06, pulse_mv=82.732, tpeak_ns=60.05, pulse_stored_mv=82.726, tpeak_stored_ns=60.25 | function_typical met: 82.732 mV (at least 72) at ff_70c_1v90_passives_high<br>function met: 82.732 mV (at least 72) at ff_70c_1v90_passives_high |
| enc | base_v=1.2337, peak_v=1.1491, tmax_s=1.0628e-06, enc_e=758.29, r1_noise_uv=200.06, share_csa_pct=32.16, share_feedback_pct=7.651, share_ota1_pct=29.28, share_shaper_pct=18.51, share_ota2_pct=6.546, share_leakage_pct=5.544, share_bias_pct=0.2387, share_calibration_pct=0.01236, share_bench_pct=0.06269, share_sum_pct=100 | enc met: 758.2923 e (at most 1000) at ff_70c_1v90_passives_high<br>enc_stretch missed: 758.2923 e (at most 700) at ff_70c_1v90_passives_high<br>poly_noise met: 200.0558 uV (at least 1) at ff_70c_1v90_passives_high<br>noise_share_sum met: 100 % (at least 99, at most 101) at ff_70c_1v90_passives_high |
| peak | base_v=1.3779, peak_v=1.2952..1.2952, tmax_s=1.0627e-06..1.063e-06, tpeak_ns=60, tpeak_stored_ns=60.3 | peaking_time missed: 60 ns (at least 42.5, at most 57.5) at ff_70c_1v90_passives_high |
| undershoot | ileak=0: base_v=1.3779, peak_v=0.95719, tmax_s=1.0621e-06, over_v=1.378, undershoot_pct=0.016875<br>ileak=100n: base_v=1.2337, peak_v=0.80768, tmax_s=1.0626e-06, over_v=1.2338, undershoot_pct=0.013848 | undershoot met: 0.01687541 % (at most 2) at ff_70c_1v90_passives_high ileak=0; 2 values from 0.013848 to 0.016875 |
| leakage | base_v=1.2337..1.3779, peak_v=1.1491..1.2952, tmax_s=1.0628e-06, gain_mv_fc=20.683..21.147, baseline_shift_mv=144.19, gain_shift_pct=2.2419 | baseline_shift met: 144.19 mV (at most 300) at ff_70c_1v90_passives_high<br>gain_shift met: 2.241938 % (at most 5) at ff_70c_1v90_passives_high<br>gain met: 20.683 mV/fC (at least 18) at ff_70c_1v90_passives_high; 2 values from 20.683 to 21.147 |
| inl | ileak=0: base_v=1.3779, peak_v=0.95721..1.3677, base_stored_v=1.3779, peak_stored_v=0.95722..1.3677, inl_pct=0.23388, inl_stored_pct=0.23511<br>ileak=100n: base_v=1.2337, peak_v=0.80766..1.2232, base_stored_v=1.2337, peak_stored_v=0.80767..1.2232, inl_pct=0.11279, inl_stored_pct=0.11311 | inl met: 0.2338844 % (at most 1) at ff_70c_1v90_passives_high ileak=0; 2 values from 0.11279 to 0.23388<br>inl_stored met: 0.2351051 % (at most 1) at ff_70c_1v90_passives_high ileak=0; 2 values from 0.11311 to 0.23511 |
| power | supply_a=-0.00017523, power_uw=332.93 | power met: 332.9311 uW (at most 500) at ff_70c_1v90_passives_high<br>power_budget met: 332.9311 uW (at most 350) at ff_70c_1v90_passives_high |
| stab_csa | crossover_hz=1.8718e+07, phase_deg=-80.839, loop_3mhz_db=10.313, pm_deg=99.161 | pm_csa met: 99.16111 deg (at least 60) at ff_70c_1v90_passives_high |
| stab_stage1 | crossover_hz=7.2875e+06, phase_deg=-77.818, loop_3mhz_db=6.489, pm_deg=102.18 | pm_stage1 met: 102.182 deg (at least 60) at ff_70c_1v90_passives_high |
| stab_stage2 | crossover_hz=1.1757e+07, phase_deg=-108.28, loop_3mhz_db=15.47, pm_deg=71.72 | pm_stage2 met: 71.7196 deg (at least 60) at ff_70c_1v90_passives_high |
| dc | vg_v=0.97191, mf_isat_na=291.09, ota2_offset_mv=-1.1893, mf_vsd_mv=61.209, headroom_csa_mv=104.44, headroom_csa_peak_mv=89.518, headroom_replica_mv=271.32, headroom_replica_peak_mv=271.32, headroom_ota1_mv=124.42, headroom_ota1_peak_mv=105.44, headroom_ota2_mv=171.09, headroom_ota2_peak_mv=65.448, headroom_level_shift_mv=133.32, headroom_level_shift_peak_mv=51.904, headroom_bias_mv=175.65, headroom_bias_peak_mv=175.41, cap_knee_v=0.38482, sum_offset_mv=4.8016, cap_vov_mv=291.39 | replica_gate met: 0.9719109 V (at least 0.15) at ff_70c_1v90_passives_high<br>feedback_drop met: 61.20891 mV (at most 150) at ff_70c_1v90_passives_high<br>feedback_saturation met: 291.0917 nA (at least 200) at ff_70c_1v90_passives_high<br>copy_offset met: 4.8016 mV (at most 5) at ff_70c_1v90_passives_high<br>headroom_csa met: 104.4413 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_csa_peak met: 89.51835 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_replica met: 271.3177 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_replica_peak met: 271.3167 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_ota1 met: 124.4189 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_ota1_peak met: 105.4395 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_ota2 met: 171.0944 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_ota2_peak met: 65.44759 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_level_shift met: 133.3155 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_level_shift_peak met: 51.90417 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_bias met: 175.6463 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_bias_peak met: 175.4086 mV (at least 50) at ff_70c_1v90_passives_high<br>capacitor_overdrive met: 291.3852 mV (at least 0) at ff_70c_1v90_passives_high |
| powerup | generator_a=1.085e-06, base_v=1.378, peak_v=1.2951, tmax_s=0.00010006, pulse_mv=82.857, tpeak_ns=59.85, generator_ua=1.085 | powerup_pulse met: 82.857 mV (at least 72) at ff_70c_1v90_passives_high<br>powerup_peak missed: 59.85 ns (at least 42.5, at most 57.5) at ff_70c_1v90_passives_high<br>generator_current met: 1.085036 uA (at least 0.8, at most 1.7) at ff_70c_1v90_passives_high |
| trim | base_v=1.3778..1.3781, peak_v=1.2952..1.3008, tmax_s=1.0492e-06..1.0761e-06, tpeak_code0_ns=73.3, gain_code0_mv_fc=20.652, tpeak_code1_ns=71.7, gain_code1_mv_fc=20.622, tpeak_code2_ns=70, gain_code2_mv_fc=20.609, tpeak_code3_ns=68.3, gain_code3_mv_fc=20.537, tpeak_code4_ns=66.6, gain_code4_mv_fc=20.597, tpeak_code7_ns=61.4, gain_code7_mv_fc=20.273, tpeak_code8_ns=60, gain_code8_mv_fc=20.685, tpeak_code15_ns=46.5, gain_code15_mv_fc=19.24, tpeak_step_ns=1.4, trim_span_ns=26.8, gain_spread_pct=7.0836 | trim_order met: 1.4 ns (at least 0.1) at ff_70c_1v90_passives_high<br>trim_gain_spread missed: 7.083637 % (at most 1) at ff_70c_1v90_passives_high |
| sensor | base_v=1.3779, peak_v=1.291..1.2991, tmax_s=1.061e-06..1.0642e-06, pulse_2pf_mv=86.925, tpeak_2pf_ns=58.25, pulse_3pf_mv=82.732, pulse_4pf_mv=78.784, tpeak_4pf_ns=61.45, gain_change_pct=5.0682 | sensor_gain_change missed: 5.068172 % (at most 5) at ff_70c_1v90_passives_high |
| supply | psrr_db=-1.1264, psrr_at_hz=8.9125e+05..8.9125e+05, psrr_1mhz_db=-1.1308..-1.1308, psrr_ground_db=39.404, psrr_ground_1mhz_db=28.305 | supply_rejection met: -1.12639 dB (at most 0) at ff_70c_1v90_passives_high |
| crosstalk | struck_base_v=1.3778, struck_peak_v=0.95723, struck_tmax_s=1.0618e-06, neighbour_base_v=1.3778, neighbour_high_v=1.3911, neighbour_low_v=1.3499, neighbour_at_v=1.3573, crosstalk_pct=4.8712, crosstalk_peak_pct=6.6328, struck_mv=420.57, neighbour_mv=-20.487 | crosstalk met: 4.871195 % (at most 5) at ff_70c_1v90_passives_high |
| load | base_v=1.3779, peak_v=1.293..1.3015, tmax_s=1.0579e-06..1.0701e-06, load_tpeak_shift_ns=7.3, load_gain_change_pct=-7.6854 | no row |
| calibration | excursion_base=1.3779, excursion_rest=-2.6074e-07, excursion_high=-2.6025e-07, excursion_low=-1.2887e-06, off_mv=0.001028, base_v=1.3779, peak_v=1.295..1.2952, tmax_s=1.0626e-06..1.0627e-06, sensor_mv=82.74, sensor_tpeak_ns=60, charge_rest=1.7998, charge_final=1.8998, charge_area=9.4725e-08, cal_mv=82.973, cal_tpeak_ns=59.987, charge_delay_ns=2.6633, cal_ratio_pct=0.28161, cal_peak_shift_ns=-0.013253, cal_off_pct=0.0012389 | cal_ratio met: 0.281605 % (at least -3, at most 3) at ff_70c_1v90_passives_high<br>cal_peak_shift met: -0.01325327 ns (at least -1, at most 1) at ff_70c_1v90_passives_high<br>cal_off met: 0.001238897 % (at most 0.5) at ff_70c_1v90_passives_high |
| calibration_enable | plate_before_v=1.8998, excursion_base=1.378, excursion_rest=2.7134e-07, excursion_high=4.5129e-05, excursion_low=-8.3994e-05, base_v=1.378, peak_v=1.2951, tmax_s=0.00010406, plate_before_mv=1899.8, enable_mv=0.084265, pulse_mv=82.857, cal_enable_pct=0.1017 | cal_enable met: 0.1016992 % (at most 0.5) at ff_70c_1v90_passives_high |
| calibration_enc | base_v=1.2336, peak_v=1.1489..1.149, tmax_s=1.0628e-06..1.063e-06, enc_cal_e=758.25, enc_bare_e=755.4, enc_cal_rise_pct=0.37737 | enc_cal met: 0.3773675 % (at most 2) at ff_70c_1v90_passives_high |
| model | enc_error_pct=0.84218, enc_difference_pct=-0.84218, enc_e=751.91, enc_channel_e=758.29, enc_amplifier_e=515.49, enc_shaper_e=547.39, enc_parallel_e=271.35, enc_series_e=430.51, enc_flicker_e=82.178, noise_in_pa=0.28089, noise_en_nv=3.7798, noise_af_v2=3.0464e-12, input_cap_pf=4.1584, tpeak_ns=60, shape_fi=0.39815, shape_fv=1.1521, shape_fvf=3.2815, ballistic=0.99858, sum_cap_pf=0.4747, rate_peak_shift_pct=6.8549 | model_enc met: 0.842175 % (at most 10) at ff_70c_1v90_passives_high<br>rate_peak_shift missed: 6.85493 % (at most 1) at ff_70c_1v90_passives_high<br>model_own_enc met: 751.906 e (at most 1000) at ff_70c_1v90_passives_high |
| trim_search | trim_code=13, trimmed_peak_ns=50.6, code8_peak_ns=60, trim_runs=4 | trimmed_peaking_time met: 50.6 ns (at least 48.5, at most 51.5) at ff_70c_1v90_passives_high |
