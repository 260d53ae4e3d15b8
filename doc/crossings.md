# Nukar corner crossings

This file is written by `make crossings` (tools/crossings.py) from one `signoff sim` run of every bench of the channel at each crossing below, with nukar_front simulated from its extraction and the other blocks from their schematics, and no mismatch samples. Do not edit it by hand. The verdicts are signoff's own, against the channel's rows.

The crossings are the corners that the specification's ranges allow beyond the five signed-off ones.

| Crossing | Transistors, supply, temperature, passives |
|---|---|
| ss_0c_1v70 | ss transistors, 1.7 V, 0 C, high passives |
| ff_70c_1v70 | ff transistors, 1.7 V, 70 C, low passives |
| ss_0c_1v70_passives_low | ss transistors, 1.7 V, 0 C, low passives |
| ff_70c_1v90_passives_high | ff transistors, 1.9 V, 70 C, high passives |

Rows missed over all crossings: 20.

## 1. ss_0c_1v70

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.3143, peak_v=1.2383..1.2383, tmax_s=1.0596e-06..1.0602e-06, pulse_mv=76.019, tpeak_ns=56.85, pulse_stored_mv=76.008, tpeak_stored_ns=57.45 | function_typical met: 76.019 mV (at least 72) at ss_0c_1v70<br>function met: 76.019 mV (at least 72) at ss_0c_1v70 |
| enc | base_v=1.1931, peak_v=1.1167, tmax_s=1.0594e-06, enc_e=645.86, r1_noise_uv=232.31, share_csa_pct=34.88, share_feedback_pct=7.291, share_ota1_pct=25.85, share_shaper_pct=14.32, share_ota2_pct=10.14, share_leakage_pct=7.136, share_bias_pct=0.2849, share_bench_pct=0.09461, share_sum_pct=100 | enc met: 645.8584 e (at most 1000) at ss_0c_1v70<br>enc_stretch met: 645.8584 e (at most 700) at ss_0c_1v70<br>poly_noise met: 232.3123 uV (at least 1) at ss_0c_1v70<br>noise_share_sum met: 100 % (at least 99, at most 101) at ss_0c_1v70 |
| peak | base_v=1.3143, peak_v=1.2385..1.2385, tmax_s=1.0597e-06..1.0601e-06, tpeak_ns=56.9, tpeak_stored_ns=57.4 | peaking_time met: 56.9 ns (at least 42.5, at most 57.5) at ss_0c_1v70 |
| undershoot | ileak=0: base_v=1.3143, peak_v=0.93058, tmax_s=1.0586e-06, over_v=1.3144, undershoot_pct=0.031532<br>ileak=100n: base_v=1.1931, peak_v=0.80698, tmax_s=1.0591e-06, over_v=1.1932, undershoot_pct=0.01243 | undershoot met: 0.031532 % (at most 2) at ss_0c_1v70 ileak=0; 2 values from 0.01243 to 0.031532 |
| leakage | base_v=1.1931..1.3143, peak_v=1.1167..1.2383, tmax_s=1.0594e-06..1.0596e-06, gain_mv_fc=19.005..19.103, baseline_shift_mv=121.19, gain_shift_pct=0.51671 | baseline_shift met: 121.19 mV (at most 300) at ss_0c_1v70<br>gain_shift met: 0.5167116 % (at most 5) at ss_0c_1v70<br>gain met: 19.00475 mV/fC (at least 18) at ss_0c_1v70; 2 values from 19.005 to 19.103 |
| inl | ileak=0: base_v=1.3143, peak_v=0.92978..1.3049, base_stored_v=1.3143, peak_stored_v=0.92995..1.3049, inl_pct=0.13542, inl_stored_pct=0.12974<br>ileak=100n: base_v=1.1931, peak_v=0.80616..1.1836, base_stored_v=1.1931, peak_stored_v=0.80621..1.1836, inl_pct=0.23406, inl_stored_pct=0.24687 | inl met: 0.2340601 % (at most 1) at ss_0c_1v70 ileak=100n; 2 values from 0.13542 to 0.23406<br>inl_stored met: 0.2468721 % (at most 1) at ss_0c_1v70 ileak=100n; 2 values from 0.12974 to 0.24687 |
| power | supply_a=-0.00014139, power_uw=240.37 | power met: 240.3684 uW (at most 500) at ss_0c_1v70<br>power_budget met: 240.3684 uW (at most 350) at ss_0c_1v70 |
| stab_csa | crossover_hz=1.9286e+07, phase_deg=-77.244, loop_3mhz_db=10.37, pm_deg=102.76 | pm_csa met: 102.7561 deg (at least 60) at ss_0c_1v70 |
| stab_stage1 | crossover_hz=9.3855e+06, phase_deg=-83.711, loop_3mhz_db=8.6256, pm_deg=96.289 | pm_stage1 met: 96.28919 deg (at least 60) at ss_0c_1v70 |
| stab_stage2 | crossover_hz=1.2161e+07, phase_deg=-105.34, loop_3mhz_db=14.784, pm_deg=74.657 | pm_stage2 met: 74.6573 deg (at least 60) at ss_0c_1v70 |
| dc | vg_v=0.28619, mf_isat_na=207.45, ota2_offset_mv=4.9416, mf_vsd_mv=64.906, headroom_csa_mv=168.26, headroom_csa_peak_mv=153.66, headroom_replica_mv=233.4, headroom_replica_peak_mv=215.48, headroom_ota1_mv=120.5, headroom_ota1_peak_mv=101.51, headroom_ota2_mv=109.69, headroom_ota2_peak_mv=61.688, headroom_level_shift_mv=463.38, headroom_level_shift_peak_mv=369.7, headroom_bias_mv=314.83, headroom_bias_peak_mv=314.83, cap_knee_v=0.24053, sum_offset_mv=1.9342, cap_vov_mv=286.12 | replica_gate met: 0.2861908 V (at least 0.15) at ss_0c_1v70<br>feedback_drop met: 64.90616 mV (at most 150) at ss_0c_1v70<br>feedback_saturation met: 207.4522 nA (at least 200) at ss_0c_1v70<br>copy_offset met: 1.9342 mV (at most 5) at ss_0c_1v70<br>headroom_csa met: 168.2551 mV (at least 100) at ss_0c_1v70<br>headroom_csa_peak met: 153.6557 mV (at least 50) at ss_0c_1v70<br>headroom_replica met: 233.3953 mV (at least 100) at ss_0c_1v70<br>headroom_replica_peak met: 215.4814 mV (at least 50) at ss_0c_1v70<br>headroom_ota1 met: 120.4979 mV (at least 100) at ss_0c_1v70<br>headroom_ota1_peak met: 101.5105 mV (at least 50) at ss_0c_1v70<br>headroom_ota2 met: 109.6892 mV (at least 100) at ss_0c_1v70<br>headroom_ota2_peak met: 61.68837 mV (at least 50) at ss_0c_1v70<br>headroom_level_shift met: 463.3753 mV (at least 100) at ss_0c_1v70<br>headroom_level_shift_peak met: 369.6995 mV (at least 50) at ss_0c_1v70<br>headroom_bias met: 314.8326 mV (at least 100) at ss_0c_1v70<br>headroom_bias_peak met: 314.825 mV (at least 50) at ss_0c_1v70<br>capacitor_overdrive met: 286.1165 mV (at least 0) at ss_0c_1v70 |
| powerup | generator_a=9.3929e-07, base_v=1.3144, peak_v=1.2383, tmax_s=0.00010006, pulse_mv=76.14, tpeak_ns=56.85, generator_ua=0.93929 | powerup_pulse met: 76.14 mV (at least 72) at ss_0c_1v70<br>powerup_peak met: 56.85 ns (at least 42.5, at most 57.5) at ss_0c_1v70<br>generator_current met: 0.9392858 uA (at least 0.8, at most 1.7) at ss_0c_1v70 |
| trim | base_v=1.3108..1.3161, peak_v=1.2355..1.2402, tmax_s=1.0589e-06..1.0603e-06, tpeak_code0_ns=56.1, gain_code0_mv_fc=18.815, tpeak_code8_ns=56.9, gain_code8_mv_fc=18.965, tpeak_code15_ns=57.6, gain_code15_mv_fc=18.967, tpeak_step_ns=0.7, gain_spread_pct=0.8041 | trim_order met: 0.7 ns (at least 0.1) at ss_0c_1v70<br>trim_gain_spread met: 0.8040954 % (at most 1) at ss_0c_1v70 |
| sensor | base_v=1.3143, peak_v=1.234..1.2423, tmax_s=1.058e-06..1.0612e-06, pulse_2pf_mv=80.324, tpeak_2pf_ns=55.25, pulse_3pf_mv=76.019, pulse_4pf_mv=72.017, tpeak_4pf_ns=58.45, gain_change_pct=5.6631 | sensor_gain_change missed: 5.663058 % (at most 5) at ss_0c_1v70 |
| supply | psrr_db=-0.56761, psrr_at_hz=1.122e+06..1.122e+06, psrr_1mhz_db=-0.57318..-0.57318, psrr_ground_db=38.621, psrr_ground_1mhz_db=27.079 | supply_rejection met: -0.567608 dB (at most 0) at ss_0c_1v70 |
| crosstalk | struck_base_v=1.3142, struck_peak_v=0.92963, struck_tmax_s=1.0582e-06, neighbour_base_v=1.3127, neighbour_high_v=1.3274, neighbour_low_v=1.2857, neighbour_at_v=1.2906, crosstalk_pct=5.7216, crosstalk_peak_pct=6.9952, struck_mv=384.59, neighbour_mv=-22.005 | crosstalk missed: 5.721626 % (at most 5) at ss_0c_1v70 |
| load | base_v=1.3143, peak_v=1.2356..1.2454, tmax_s=1.0553e-06..1.0662e-06, load_tpeak_shift_ns=6.6, load_gain_change_pct=-9.1047 | no row |
| model | enc_error_pct=0.26252, enc_difference_pct=-0.26252, enc_e=644.16, enc_channel_e=645.86, enc_amplifier_e=461.32, enc_shaper_e=449.59, enc_parallel_e=243.44, enc_series_e=383.4, enc_flicker_e=80.975, noise_in_pa=0.26033, noise_en_nv=3.3472, noise_af_v2=3.1342e-12, input_cap_pf=4.0291, tpeak_ns=56.8, shape_fi=0.39389, shape_fv=1.1745, shape_fvf=3.2973, ballistic=0.99837, sum_cap_pf=0.46363, rate_peak_shift_pct=6.324 | model_enc met: 0.262523 % (at most 10) at ss_0c_1v70<br>rate_peak_shift missed: 6.32399 % (at most 1) at ss_0c_1v70<br>model_own_enc met: 644.163 e (at most 1000) at ss_0c_1v70 |

## 2. ff_70c_1v70

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.2375, peak_v=1.1596..1.1596, tmax_s=1.0464e-06..1.0468e-06, pulse_mv=77.94, tpeak_ns=43.65, pulse_stored_mv=77.929, tpeak_stored_ns=44.05 | function_typical met: 77.94 mV (at least 72) at ff_70c_1v70<br>function met: 77.94 mV (at least 72) at ff_70c_1v70 |
| enc | base_v=1.1342, peak_v=1.055, tmax_s=1.0464e-06, enc_e=754.73, r1_noise_uv=283.38, share_csa_pct=39.01, share_feedback_pct=6.742, share_ota1_pct=25, share_shaper_pct=16.53, share_ota2_pct=8.145, share_leakage_pct=4.214, share_bias_pct=0.282, share_bench_pct=0.08115, share_sum_pct=100 | enc met: 754.7295 e (at most 1000) at ff_70c_1v70<br>enc_stretch missed: 754.7295 e (at most 700) at ff_70c_1v70<br>poly_noise met: 283.3812 uV (at least 1) at ff_70c_1v70<br>noise_share_sum met: 100 % (at least 99, at most 101) at ff_70c_1v70 |
| peak | base_v=1.2375, peak_v=1.1598..1.1598, tmax_s=1.0463e-06..1.0467e-06, tpeak_ns=43.6, tpeak_stored_ns=44 | peaking_time met: 43.6 ns (at least 42.5, at most 57.5) at ff_70c_1v70 |
| undershoot | ileak=0: base_v=1.2375, peak_v=0.8431, tmax_s=1.0461e-06, over_v=1.2376, undershoot_pct=0.023325<br>ileak=100n: base_v=1.1342, peak_v=0.73688, tmax_s=1.0461e-06, over_v=1.1343, undershoot_pct=0.016611 | undershoot met: 0.023325 % (at most 2) at ff_70c_1v70 ileak=0; 2 values from 0.016611 to 0.023325 |
| leakage | base_v=1.1342..1.2375, peak_v=1.055..1.1596, tmax_s=1.0464e-06, gain_mv_fc=19.485..19.805, baseline_shift_mv=103.32, gain_shift_pct=1.6407 | baseline_shift met: 103.32 mV (at most 300) at ff_70c_1v70<br>gain_shift met: 1.640749 % (at most 5) at ff_70c_1v70<br>gain met: 19.485 mV/fC (at least 18) at ff_70c_1v70; 2 values from 19.485 to 19.805 |
| inl | ileak=0: base_v=1.2375, peak_v=0.84229..1.2278, base_stored_v=1.2375, peak_stored_v=0.84231..1.2278, inl_pct=0.19735, inl_stored_pct=0.19975<br>ileak=100n: base_v=1.1342, peak_v=0.73609..1.1243, base_stored_v=1.1342, peak_stored_v=0.7361..1.1243, inl_pct=0.1212, inl_stored_pct=0.12084 | inl met: 0.1973465 % (at most 1) at ff_70c_1v70 ileak=0; 2 values from 0.1212 to 0.19735<br>inl_stored met: 0.1997511 % (at most 1) at ff_70c_1v70 ileak=0; 2 values from 0.12084 to 0.19975 |
| power | supply_a=-0.0002233, power_uw=379.61 | power met: 379.6117 uW (at most 500) at ff_70c_1v70<br>power_budget missed: 379.6117 uW (at most 350) at ff_70c_1v70 |
| stab_csa | crossover_hz=1.8696e+07, phase_deg=-69.82, loop_3mhz_db=10.92, pm_deg=110.18 | pm_csa met: 110.1802 deg (at least 60) at ff_70c_1v70 |
| stab_stage1 | crossover_hz=1.221e+07, phase_deg=-76.329, loop_3mhz_db=9.9385, pm_deg=103.67 | pm_stage1 met: 103.6708 deg (at least 60) at ff_70c_1v70 |
| stab_stage2 | crossover_hz=1.8553e+07, phase_deg=-101.34, loop_3mhz_db=18.486, pm_deg=78.663 | pm_stage2 met: 78.6629 deg (at least 60) at ff_70c_1v70 |
| dc | vg_v=0.70819, mf_isat_na=368.74, ota2_offset_mv=2.2717, mf_vsd_mv=53.919, headroom_csa_mv=122.01, headroom_csa_peak_mv=171.71, headroom_replica_mv=282.49, headroom_replica_peak_mv=282.49, headroom_ota1_mv=117.63, headroom_ota1_peak_mv=34.651, headroom_ota2_mv=127.69, headroom_ota2_peak_mv=64.418, headroom_level_shift_mv=166.07, headroom_level_shift_peak_mv=78.342, headroom_bias_mv=131.51, headroom_bias_peak_mv=131.49, cap_knee_v=0.38482, sum_offset_mv=3.2954, cap_vov_mv=254.92 | replica_gate met: 0.7081947 V (at least 0.15) at ff_70c_1v70<br>feedback_drop met: 53.91929 mV (at most 150) at ff_70c_1v70<br>feedback_saturation met: 368.7396 nA (at least 200) at ff_70c_1v70<br>copy_offset met: 3.29542 mV (at most 5) at ff_70c_1v70<br>headroom_csa met: 122.0092 mV (at least 100) at ff_70c_1v70<br>headroom_csa_peak met: 171.7106 mV (at least 50) at ff_70c_1v70<br>headroom_replica met: 282.4862 mV (at least 100) at ff_70c_1v70<br>headroom_replica_peak met: 282.4853 mV (at least 50) at ff_70c_1v70<br>headroom_ota1 met: 117.6274 mV (at least 100) at ff_70c_1v70<br>headroom_ota1_peak missed: 34.65086 mV (at least 50) at ff_70c_1v70<br>headroom_ota2 met: 127.6877 mV (at least 100) at ff_70c_1v70<br>headroom_ota2_peak met: 64.41757 mV (at least 50) at ff_70c_1v70<br>headroom_level_shift met: 166.0699 mV (at least 100) at ff_70c_1v70<br>headroom_level_shift_peak met: 78.34166 mV (at least 50) at ff_70c_1v70<br>headroom_bias met: 131.5143 mV (at least 100) at ff_70c_1v70<br>headroom_bias_peak met: 131.491 mV (at least 50) at ff_70c_1v70<br>capacitor_overdrive met: 254.9182 mV (at least 0) at ff_70c_1v70 |
| powerup | generator_a=1.4301e-06, base_v=1.2375, peak_v=1.1595, tmax_s=0.00010005, pulse_mv=78.011, tpeak_ns=43.55, generator_ua=1.4301 | powerup_pulse met: 78.011 mV (at least 72) at ff_70c_1v70<br>powerup_peak met: 43.55 ns (at least 42.5, at most 57.5) at ff_70c_1v70<br>generator_current met: 1.430066 uA (at least 0.8, at most 1.7) at ff_70c_1v70 |
| trim | base_v=1.2357..1.2387, peak_v=1.1578..1.1613, tmax_s=1.0453e-06..1.0473e-06, tpeak_code0_ns=42.5, gain_code0_mv_fc=19.485, tpeak_code8_ns=43.6, gain_code8_mv_fc=19.445, tpeak_code15_ns=44.5, gain_code15_mv_fc=19.363, tpeak_step_ns=0.9, gain_spread_pct=0.62375 | trim_order met: 0.9 ns (at least 0.1) at ff_70c_1v70<br>trim_gain_spread met: 0.6237488 % (at most 1) at ff_70c_1v70 |
| sensor | base_v=1.2375, peak_v=1.1548..1.164, tmax_s=1.045e-06..1.0476e-06, pulse_2pf_mv=82.727, tpeak_2pf_ns=42.25, pulse_3pf_mv=77.94, pulse_4pf_mv=73.541, tpeak_4pf_ns=44.85, gain_change_pct=6.1419 | sensor_gain_change missed: 6.141904 % (at most 5) at ff_70c_1v70 |
| supply | psrr_db=-0.64994..-0.64994, psrr_at_hz=1.9953e+06..1.9953e+06, psrr_1mhz_db=-0.74803..-0.74803, psrr_ground_db=38.821, psrr_ground_1mhz_db=25.736 | supply_rejection met: -0.64994 dB (at most 0) at ff_70c_1v70; 2 values from -0.64994 to -0.64994 |
| crosstalk | struck_base_v=1.2374, struck_peak_v=0.84198, struck_tmax_s=1.0458e-06, neighbour_base_v=1.2365, neighbour_high_v=1.2502, neighbour_low_v=1.2066, neighbour_at_v=1.2135, crosstalk_pct=5.8226, crosstalk_peak_pct=7.5725, struck_mv=395.39, neighbour_mv=-23.022 | crosstalk missed: 5.822586 % (at most 5) at ff_70c_1v70 |
| load | base_v=1.2375, peak_v=1.1582..1.1646, tmax_s=1.0435e-06..1.051e-06, load_tpeak_shift_ns=4.6, load_gain_change_pct=-6.2434 | no row |
| model | enc_error_pct=0.75079, enc_difference_pct=-0.75079, enc_e=749.06, enc_channel_e=754.73, enc_amplifier_e=541.57, enc_shaper_e=517.49, enc_parallel_e=243.04, enc_series_e=475.91, enc_flicker_e=87.973, noise_in_pa=0.29032, noise_en_nv=3.5462, noise_af_v2=3.4132e-12, input_cap_pf=4.2123, tpeak_ns=43.4, shape_fi=0.41238, shape_fv=1.125, shape_fvf=3.2635, ballistic=0.99742, sum_cap_pf=0.37111, rate_peak_shift_pct=5.1083 | model_enc met: 0.750787 % (at most 10) at ff_70c_1v70<br>rate_peak_shift missed: 5.10835 % (at most 1) at ff_70c_1v70<br>model_own_enc met: 749.063 e (at most 1000) at ff_70c_1v70 |

## 3. ss_0c_1v70_passives_low

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.3254, peak_v=1.2477..1.2477, tmax_s=1.044e-06..1.0444e-06, pulse_mv=77.711, tpeak_ns=41.25, pulse_stored_mv=77.697, tpeak_stored_ns=41.65 | function_typical met: 77.711 mV (at least 72) at ss_0c_1v70_passives_low<br>function met: 77.711 mV (at least 72) at ss_0c_1v70_passives_low |
| enc | base_v=1.2342, peak_v=1.1562, tmax_s=1.0438e-06, enc_e=646.13, r1_noise_uv=237.03, share_csa_pct=39.69, share_feedback_pct=6.449, share_ota1_pct=23.45, share_shaper_pct=13.77, share_ota2_pct=11.02, share_leakage_pct=5.233, share_bias_pct=0.3041, share_bench_pct=0.09248, share_sum_pct=100 | enc met: 646.1294 e (at most 1000) at ss_0c_1v70_passives_low<br>enc_stretch met: 646.1294 e (at most 700) at ss_0c_1v70_passives_low<br>poly_noise met: 237.0288 uV (at least 1) at ss_0c_1v70_passives_low<br>noise_share_sum met: 100 % (at least 99, at most 101) at ss_0c_1v70_passives_low |
| peak | base_v=1.3254, peak_v=1.2478..1.2478, tmax_s=1.0439e-06..1.0442e-06, tpeak_ns=41.2, tpeak_stored_ns=41.5 | peaking_time missed: 41.2 ns (at least 42.5, at most 57.5) at ss_0c_1v70_passives_low |
| undershoot | ileak=0: base_v=1.3254, peak_v=0.9344, tmax_s=1.0431e-06, over_v=1.3255, undershoot_pct=0.039134<br>ileak=100n: base_v=1.2342, peak_v=0.84167, tmax_s=1.0436e-06, over_v=1.2342, undershoot_pct=0.016051 | undershoot met: 0.03913364 % (at most 2) at ss_0c_1v70_passives_low ileak=0; 2 values from 0.016051 to 0.039134 |
| leakage | base_v=1.2342..1.3254, peak_v=1.1562..1.2477, tmax_s=1.0438e-06..1.044e-06, gain_mv_fc=19.428..19.496, baseline_shift_mv=91.19, gain_shift_pct=0.35104 | baseline_shift met: 91.19 mV (at most 300) at ss_0c_1v70_passives_low<br>gain_shift met: 0.3510434 % (at most 5) at ss_0c_1v70_passives_low<br>gain met: 19.42775 mV/fC (at least 18) at ss_0c_1v70_passives_low; 2 values from 19.428 to 19.496 |
| inl | ileak=0: base_v=1.3254, peak_v=0.93362..1.3157, base_stored_v=1.3254, peak_stored_v=0.93383..1.3157, inl_pct=0.086615, inl_stored_pct=0.079713<br>ileak=100n: base_v=1.2342, peak_v=0.84083..1.2245, base_stored_v=1.2342, peak_stored_v=0.84093..1.2245, inl_pct=0.17281, inl_stored_pct=0.18706 | inl met: 0.1728115 % (at most 1) at ss_0c_1v70_passives_low ileak=100n; 2 values from 0.086615 to 0.17281<br>inl_stored met: 0.187057 % (at most 1) at ss_0c_1v70_passives_low ileak=100n; 2 values from 0.079713 to 0.18706 |
| power | supply_a=-0.00019058, power_uw=323.98 | power met: 323.9802 uW (at most 500) at ss_0c_1v70_passives_low<br>power_budget met: 323.9802 uW (at most 350) at ss_0c_1v70_passives_low |
| stab_csa | crossover_hz=1.9476e+07, phase_deg=-67.834, loop_3mhz_db=11.852, pm_deg=112.17 | pm_csa met: 112.1664 deg (at least 60) at ss_0c_1v70_passives_low |
| stab_stage1 | crossover_hz=1.4395e+07, phase_deg=-82.698, loop_3mhz_db=11.543, pm_deg=97.302 | pm_stage1 met: 97.30208 deg (at least 60) at ss_0c_1v70_passives_low |
| stab_stage2 | crossover_hz=1.8334e+07, phase_deg=-103.34, loop_3mhz_db=18.045, pm_deg=76.657 | pm_stage2 met: 76.6567 deg (at least 60) at ss_0c_1v70_passives_low |
| dc | vg_v=0.22774, mf_isat_na=275.04, ota2_offset_mv=5.0034, mf_vsd_mv=53.976, headroom_csa_mv=236.65, headroom_csa_peak_mv=222.31, headroom_replica_mv=170.68, headroom_replica_peak_mv=149.17, headroom_ota1_mv=116.62, headroom_ota1_peak_mv=96.444, headroom_ota2_mv=118.17, headroom_ota2_peak_mv=68.157, headroom_level_shift_mv=472.29, headroom_level_shift_peak_mv=389.88, headroom_bias_mv=190.18, headroom_bias_peak_mv=190.17, cap_knee_v=0.24053, sum_offset_mv=2.0777, cap_vov_mv=306.05 | replica_gate met: 0.2277444 V (at least 0.15) at ss_0c_1v70_passives_low<br>feedback_drop met: 53.97642 mV (at most 150) at ss_0c_1v70_passives_low<br>feedback_saturation met: 275.0385 nA (at least 200) at ss_0c_1v70_passives_low<br>copy_offset met: 2.07775 mV (at most 5) at ss_0c_1v70_passives_low<br>headroom_csa met: 236.6516 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_csa_peak met: 222.3132 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_replica met: 170.684 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_replica_peak met: 149.1657 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_ota1 met: 116.6227 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_ota1_peak met: 96.44392 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_ota2 met: 118.1703 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_ota2_peak met: 68.15659 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_level_shift met: 472.288 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_level_shift_peak met: 389.8792 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_bias met: 190.1828 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_bias_peak met: 190.1737 mV (at least 50) at ss_0c_1v70_passives_low<br>capacitor_overdrive met: 306.0544 mV (at least 0) at ss_0c_1v70_passives_low |
| powerup | generator_a=1.263e-06, base_v=1.3254, peak_v=1.2474, tmax_s=0.00010004, pulse_mv=77.975, tpeak_ns=41.15, generator_ua=1.263 | powerup_pulse met: 77.975 mV (at least 72) at ss_0c_1v70_passives_low<br>powerup_peak missed: 41.15 ns (at least 42.5, at most 57.5) at ss_0c_1v70_passives_low<br>generator_current met: 1.263047 uA (at least 0.8, at most 1.7) at ss_0c_1v70_passives_low |
| trim | base_v=1.3223..1.3268, peak_v=1.2452..1.2494, tmax_s=1.0434e-06..1.0444e-06, tpeak_code0_ns=40.7, gain_code0_mv_fc=19.272, tpeak_code8_ns=41.2, gain_code8_mv_fc=19.388, tpeak_code15_ns=41.6, gain_code15_mv_fc=19.37, tpeak_step_ns=0.4, gain_spread_pct=0.59865 | trim_order met: 0.4 ns (at least 0.1) at ss_0c_1v70_passives_low<br>trim_gain_spread met: 0.5986528 % (at most 1) at ss_0c_1v70_passives_low |
| sensor | base_v=1.3254, peak_v=1.2426..1.2522, tmax_s=1.0426e-06..1.0452e-06, pulse_2pf_mv=82.728, tpeak_2pf_ns=39.85, pulse_3pf_mv=77.711, pulse_4pf_mv=73.13, tpeak_4pf_ns=42.45, gain_change_pct=6.456 | sensor_gain_change missed: 6.455971 % (at most 5) at ss_0c_1v70_passives_low |
| supply | psrr_db=0.13577..0.13577, psrr_at_hz=5.6234e+06..5.6234e+06, psrr_1mhz_db=-0.44887..-0.44887, psrr_ground_db=38.92, psrr_ground_1mhz_db=24.807 | supply_rejection missed: 0.135774 dB (at most 0) at ss_0c_1v70_passives_low; 2 values from 0.13577 to 0.13577, 2 outside |
| crosstalk | struck_base_v=1.3253, struck_peak_v=0.93321, struck_tmax_s=1.043e-06, neighbour_base_v=1.3215, neighbour_high_v=1.3369, neighbour_low_v=1.2921, neighbour_at_v=1.2962, crosstalk_pct=6.4387, crosstalk_peak_pct=7.4799, struck_mv=392.04, neighbour_mv=-25.242 | crosstalk missed: 6.438675 % (at most 5) at ss_0c_1v70_passives_low |
| load | base_v=1.3254, peak_v=1.2456..1.2536, tmax_s=1.0412e-06..1.0483e-06, load_tpeak_shift_ns=4.3, load_gain_change_pct=-7.4931 | no row |
| model | enc_error_pct=0.70883, enc_difference_pct=-0.70883, enc_e=641.55, enc_channel_e=646.13, enc_amplifier_e=470.08, enc_shaper_e=436.59, enc_parallel_e=216.7, enc_series_e=408.93, enc_flicker_e=82.389, noise_in_pa=0.2712, noise_en_nv=3.0182, noise_af_v2=3.2021e-12, input_cap_pf=4.0622, tpeak_ns=40.8, shape_fi=0.39921, shape_fv=1.158, shape_fvf=3.2773, ballistic=0.9969, sum_cap_pf=0.36663, rate_peak_shift_pct=4.5423 | model_enc met: 0.708825 % (at most 10) at ss_0c_1v70_passives_low<br>rate_peak_shift missed: 4.54234 % (at most 1) at ss_0c_1v70_passives_low<br>model_own_enc met: 641.549 e (at most 1000) at ss_0c_1v70_passives_low |

## 4. ff_70c_1v90_passives_high

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.3763, peak_v=1.2985..1.2985, tmax_s=1.0624e-06..1.0626e-06, pulse_mv=77.798, tpeak_ns=59.65, pulse_stored_mv=77.793, tpeak_stored_ns=59.85 | function_typical met: 77.798 mV (at least 72) at ff_70c_1v90_passives_high<br>function met: 77.798 mV (at least 72) at ff_70c_1v90_passives_high |
| enc | base_v=1.2351, peak_v=1.1555, tmax_s=1.0624e-06, enc_e=751.9, r1_noise_uv=295.89, share_csa_pct=31.5, share_feedback_pct=7.981, share_ota1_pct=27.87, share_shaper_pct=19.58, share_ota2_pct=6.94, share_leakage_pct=5.817, share_bias_pct=0.2478, share_bench_pct=0.06801, share_sum_pct=100 | enc met: 751.9011 e (at most 1000) at ff_70c_1v90_passives_high<br>enc_stretch missed: 751.9011 e (at most 700) at ff_70c_1v90_passives_high<br>poly_noise met: 295.8933 uV (at least 1) at ff_70c_1v90_passives_high<br>noise_share_sum met: 100 % (at least 99, at most 101) at ff_70c_1v90_passives_high |
| peak | base_v=1.3763, peak_v=1.2986..1.2986, tmax_s=1.0624e-06..1.0626e-06, tpeak_ns=59.6, tpeak_stored_ns=59.9 | peaking_time missed: 59.6 ns (at least 42.5, at most 57.5) at ff_70c_1v90_passives_high |
| undershoot | ileak=0: base_v=1.3763, peak_v=0.98075, tmax_s=1.0616e-06, over_v=1.3763, undershoot_pct=0.018456<br>ileak=100n: base_v=1.2351, peak_v=0.83326, tmax_s=1.0621e-06, over_v=1.2351, undershoot_pct=0.015181 | undershoot met: 0.0184565 % (at most 2) at ff_70c_1v90_passives_high ileak=0; 2 values from 0.015181 to 0.018456 |
| leakage | base_v=1.2351..1.3763, peak_v=1.1555..1.2985, tmax_s=1.0624e-06, gain_mv_fc=19.45..19.894, baseline_shift_mv=141.19, gain_shift_pct=2.2854 | baseline_shift met: 141.19 mV (at most 300) at ff_70c_1v90_passives_high<br>gain_shift met: 2.285406 % (at most 5) at ff_70c_1v90_passives_high<br>gain met: 19.4495 mV/fC (at least 18) at ff_70c_1v90_passives_high; 2 values from 19.45 to 19.894 |
| inl | ileak=0: base_v=1.3763, peak_v=0.97992..1.3666, base_stored_v=1.3763, peak_stored_v=0.97993..1.3666, inl_pct=0.28193, inl_stored_pct=0.2827<br>ileak=100n: base_v=1.2351, peak_v=0.83243..1.2252, base_stored_v=1.2351, peak_stored_v=0.83243..1.2252, inl_pct=0.16205, inl_stored_pct=0.16242 | inl met: 0.281932 % (at most 1) at ff_70c_1v90_passives_high ileak=0; 2 values from 0.16205 to 0.28193<br>inl_stored met: 0.2827027 % (at most 1) at ff_70c_1v90_passives_high ileak=0; 2 values from 0.16242 to 0.2827 |
| power | supply_a=-0.00017523, power_uw=332.93 | power met: 332.9315 uW (at most 500) at ff_70c_1v90_passives_high<br>power_budget met: 332.9315 uW (at most 350) at ff_70c_1v90_passives_high |
| stab_csa | crossover_hz=1.8602e+07, phase_deg=-78.27, loop_3mhz_db=10.309, pm_deg=101.73 | pm_csa met: 101.7299 deg (at least 60) at ff_70c_1v90_passives_high |
| stab_stage1 | crossover_hz=7.854e+06, phase_deg=-75.128, loop_3mhz_db=6.8834, pm_deg=104.87 | pm_stage1 met: 104.8719 deg (at least 60) at ff_70c_1v90_passives_high |
| stab_stage2 | crossover_hz=1.2661e+07, phase_deg=-102.76, loop_3mhz_db=15.586, pm_deg=77.243 | pm_stage2 met: 77.2435 deg (at least 60) at ff_70c_1v90_passives_high |
| dc | vg_v=0.97191, mf_isat_na=291.09, ota2_offset_mv=-1.1801, mf_vsd_mv=61.209, headroom_csa_mv=104.44, headroom_csa_peak_mv=89.57, headroom_replica_mv=271.32, headroom_replica_peak_mv=271.32, headroom_ota1_mv=124.46, headroom_ota1_peak_mv=105.82, headroom_ota2_mv=171.1, headroom_ota2_peak_mv=72.045, headroom_level_shift_mv=134.07, headroom_level_shift_peak_mv=54.782, headroom_bias_mv=175.65, headroom_bias_peak_mv=175.41, cap_knee_v=0.38482, sum_offset_mv=4.7631, cap_vov_mv=291.32 | replica_gate met: 0.9719109 V (at least 0.15) at ff_70c_1v90_passives_high<br>feedback_drop met: 61.20888 mV (at most 150) at ff_70c_1v90_passives_high<br>feedback_saturation met: 291.0917 nA (at least 200) at ff_70c_1v90_passives_high<br>copy_offset met: 4.76314 mV (at most 5) at ff_70c_1v90_passives_high<br>headroom_csa met: 104.4406 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_csa_peak met: 89.57013 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_replica met: 271.3177 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_replica_peak met: 271.3167 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_ota1 met: 124.4633 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_ota1_peak met: 105.824 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_ota2 met: 171.1025 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_ota2_peak met: 72.04507 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_level_shift met: 134.0667 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_level_shift_peak met: 54.7822 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_bias met: 175.6463 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_bias_peak met: 175.409 mV (at least 50) at ff_70c_1v90_passives_high<br>capacitor_overdrive met: 291.3195 mV (at least 0) at ff_70c_1v90_passives_high |
| powerup | generator_a=1.085e-06, base_v=1.3763, peak_v=1.2985, tmax_s=0.00010006, pulse_mv=77.787, tpeak_ns=59.55, generator_ua=1.085 | powerup_pulse met: 77.787 mV (at least 72) at ff_70c_1v90_passives_high<br>powerup_peak missed: 59.55 ns (at least 42.5, at most 57.5) at ff_70c_1v90_passives_high<br>generator_current met: 1.085036 uA (at least 0.8, at most 1.7) at ff_70c_1v90_passives_high |
| trim | base_v=1.373..1.3785, peak_v=1.2953..1.3011, tmax_s=1.0605e-06..1.0637e-06, tpeak_code0_ns=57.8, gain_code0_mv_fc=19.422, tpeak_code8_ns=59.6, gain_code8_mv_fc=19.409, tpeak_code15_ns=61, gain_code15_mv_fc=19.346, tpeak_step_ns=1.4, gain_spread_pct=0.38675 | trim_order met: 1.4 ns (at least 0.1) at ff_70c_1v90_passives_high<br>trim_gain_spread met: 0.3867541 % (at most 1) at ff_70c_1v90_passives_high |
| sensor | base_v=1.3763, peak_v=1.2945..1.3022, tmax_s=1.0606e-06..1.0638e-06, pulse_2pf_mv=81.764, tpeak_2pf_ns=57.85, pulse_3pf_mv=77.798, pulse_4pf_mv=74.053, tpeak_4pf_ns=61.05, gain_change_pct=5.0978 | sensor_gain_change missed: 5.097817 % (at most 5) at ff_70c_1v90_passives_high |
| supply | psrr_db=-1.1191..-1.1191, psrr_at_hz=7.0795e+05..7.0795e+05, psrr_1mhz_db=-1.1646..-1.1646, psrr_ground_db=38.688, psrr_ground_1mhz_db=28.132 | supply_rejection met: -1.11914 dB (at most 0) at ff_70c_1v90_passives_high; 2 values from -1.1191 to -1.1191 |
| crosstalk | struck_base_v=1.3762, struck_peak_v=0.97994, struck_tmax_s=1.0616e-06, neighbour_base_v=1.3762, neighbour_high_v=1.3882, neighbour_low_v=1.3495, neighbour_at_v=1.3571, crosstalk_pct=4.8128, crosstalk_peak_pct=6.7327, struck_mv=396.22, neighbour_mv=-19.069 | crosstalk met: 4.81279 % (at most 5) at ff_70c_1v90_passives_high |
| load | base_v=1.3763, peak_v=1.2967..1.3043, tmax_s=1.0578e-06..1.0693e-06, load_tpeak_shift_ns=7, load_gain_change_pct=-7.2713 | no row |
| model | enc_error_pct=0.70334, enc_difference_pct=-0.70334, enc_e=746.61, enc_channel_e=751.9, enc_amplifier_e=514.48, enc_shaper_e=541.06, enc_parallel_e=276.03, enc_series_e=426.32, enc_flicker_e=82.118, noise_in_pa=0.28089, noise_en_nv=3.7798, noise_af_v2=3.0464e-12, input_cap_pf=4.1584, tpeak_ns=59.8, shape_fi=0.41341, shape_fv=1.1262, shape_fvf=3.277, ballistic=0.99864, sum_cap_pf=0.47439, rate_peak_shift_pct=7.1626 | model_enc met: 0.703338 % (at most 10) at ff_70c_1v90_passives_high<br>rate_peak_shift missed: 7.16256 % (at most 1) at ff_70c_1v90_passives_high<br>model_own_enc met: 746.613 e (at most 1000) at ff_70c_1v90_passives_high |
