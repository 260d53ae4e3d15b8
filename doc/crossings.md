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
| channel | base_v=1.4472, peak_v=1.3659, tmax_s=1.06e-06, pulse_mv=81.336, tpeak_ns=57.25 | function_typical met: 81.336 mV (at least 72) at ss_0c_1v70<br>function met: 81.336 mV (at least 72) at ss_0c_1v70 |
| enc | base_v=1.3263, peak_v=1.2443, tmax_s=1.0592e-06, enc_e=635.47, r1_noise_uv=244.15, share_csa_pct=36.88, share_feedback_pct=7.167, share_ota1_pct=25.97, share_shaper_pct=13.19, share_ota2_pct=9.461, share_leakage_pct=6.904, share_bias_pct=0.3254, share_bench_pct=0.09937, share_sum_pct=100 | enc met: 635.4705 e (at most 1000) at ss_0c_1v70<br>enc_stretch met: 635.4705 e (at most 700) at ss_0c_1v70<br>poly_noise met: 244.1463 uV (at least 1) at ss_0c_1v70<br>noise_share_sum met: 100 % (at least 99, at most 101) at ss_0c_1v70 |
| peak | base_v=1.4472, peak_v=1.366, tmax_s=1.06e-06, tpeak_ns=57.3 | peaking_time met: 57.3 ns (at least 42.5, at most 57.5) at ss_0c_1v70 |
| undershoot | ileak=0: base_v=1.4472, peak_v=1.0339, tmax_s=1.0566e-06, over_v=1.4473, undershoot_pct=0.037748<br>ileak=100n: base_v=1.3263, peak_v=0.91554, tmax_s=1.0536e-06, over_v=1.3264, undershoot_pct=0.017527 | undershoot met: 0.03774754 % (at most 2) at ss_0c_1v70 ileak=0; 2 values from 0.017527 to 0.037748 |
| leakage | base_v=1.3263..1.4472, peak_v=1.2443..1.3659, tmax_s=1.0592e-06..1.06e-06, gain_mv_fc=20.334..20.522, baseline_shift_mv=120.85, gain_shift_pct=0.92604 | baseline_shift met: 120.85 mV (at most 300) at ss_0c_1v70<br>gain_shift met: 0.9260352 % (at most 5) at ss_0c_1v70<br>gain met: 20.334 mV/fC (at least 18) at ss_0c_1v70; 2 values from 20.334 to 20.522 |
| inl | ileak=0: base_v=1.4472, peak_v=1.0331..1.4373, inl_pct=0.15255<br>ileak=100n: base_v=1.3263, peak_v=0.91473..1.3162, inl_pct=0.11891 | inl met: 0.1525478 % (at most 1) at ss_0c_1v70 ileak=0; 2 values from 0.11891 to 0.15255 |
| power | supply_a=-0.00015356, power_uw=261.06 | power met: 261.0586 uW (at most 500) at ss_0c_1v70<br>power_budget met: 261.0586 uW (at most 350) at ss_0c_1v70 |
| stab_csa | crossover_hz=1.8503e+07, phase_deg=-80.077, loop_3mhz_db=10.294, pm_deg=99.923 | pm_csa met: 99.92326 deg (at least 60) at ss_0c_1v70 |
| stab_stage1 | crossover_hz=9.2942e+06, phase_deg=-92.636, loop_3mhz_db=8.8863, pm_deg=87.364 | pm_stage1 met: 87.36419 deg (at least 60) at ss_0c_1v70 |
| stab_stage2 | crossover_hz=1.0553e+07, phase_deg=-110.54, loop_3mhz_db=13.578, pm_deg=69.46 | pm_stage2 met: 69.4601 deg (at least 60) at ss_0c_1v70 |
| dc | vg_v=0.28242, mf_isat_na=207.36, mf_vsd_mv=64.039, headroom_csa_mv=157.86, headroom_csa_peak_mv=142.77, headroom_replica_mv=229.62, headroom_replica_peak_mv=211.11, headroom_ota1_mv=90.471, headroom_ota1_peak_mv=68.79, headroom_ota2_mv=36.49, headroom_ota2_peak_mv=46.535, headroom_level_shift_mv=462.97, headroom_level_shift_peak_mv=363.27, headroom_bias_mv=318.94, headroom_bias_peak_mv=318.94, sum_offset_mv=3.2682, cap_vov_mv=46.817 | replica_gate met: 0.2824154 V (at least 0.15) at ss_0c_1v70<br>feedback_drop met: 64.03931 mV (at most 150) at ss_0c_1v70<br>feedback_saturation met: 207.3599 nA (at least 200) at ss_0c_1v70<br>copy_offset met: 3.26819 mV (at most 5) at ss_0c_1v70<br>headroom_csa met: 157.8592 mV (at least 100) at ss_0c_1v70<br>headroom_csa_peak met: 142.7661 mV (at least 50) at ss_0c_1v70<br>headroom_replica met: 229.6196 mV (at least 100) at ss_0c_1v70<br>headroom_replica_peak met: 211.1052 mV (at least 50) at ss_0c_1v70<br>headroom_ota1 missed: 90.47116 mV (at least 100) at ss_0c_1v70<br>headroom_ota1_peak met: 68.79007 mV (at least 50) at ss_0c_1v70<br>headroom_ota2 missed: 36.49008 mV (at least 100) at ss_0c_1v70<br>headroom_ota2_peak missed: 46.53469 mV (at least 50) at ss_0c_1v70<br>headroom_level_shift met: 462.9729 mV (at least 100) at ss_0c_1v70<br>headroom_level_shift_peak met: 363.2719 mV (at least 50) at ss_0c_1v70<br>headroom_bias met: 318.9391 mV (at least 100) at ss_0c_1v70<br>headroom_bias_peak met: 318.9389 mV (at least 50) at ss_0c_1v70<br>capacitor_overdrive met: 46.81653 mV (at least 0) at ss_0c_1v70 |
| powerup | generator_a=9.3931e-07, base_v=1.4472, peak_v=1.3658, tmax_s=0.00010006, pulse_mv=81.448, tpeak_ns=56.95, generator_ua=0.93931 | powerup_pulse met: 81.448 mV (at least 72) at ss_0c_1v70<br>powerup_peak met: 56.95 ns (at least 42.5, at most 57.5) at ss_0c_1v70<br>generator_current met: 0.9393079 uA (at least 0.8, at most 1.7) at ss_0c_1v70 |
| trim | base_v=1.4421..1.4498, peak_v=1.3615..1.3687, tmax_s=1.0591e-06..1.0608e-06, tpeak_code0_ns=56.3, gain_code0_mv_fc=20.132, tpeak_code8_ns=57.3, gain_code8_mv_fc=20.291, tpeak_code15_ns=58.1, gain_code15_mv_fc=20.291, tpeak_step_ns=0.8, gain_spread_pct=0.78565 | trim_order met: 0.8 ns (at least 0.1) at ss_0c_1v70<br>trim_gain_spread met: 0.7856546 % (at most 1) at ss_0c_1v70 |
| sensor | base_v=1.4472, peak_v=1.3612..1.3702, tmax_s=1.0584e-06..1.0616e-06, pulse_2pf_mv=86.009, tpeak_2pf_ns=55.65, pulse_3pf_mv=81.336, pulse_4pf_mv=76.979, tpeak_4pf_ns=58.85, gain_change_pct=5.7453 | sensor_gain_change missed: 5.745303 % (at most 5) at ss_0c_1v70 |
| model | enc_error_pct=0.59308, enc_difference_pct=0.59308, enc_e=639.24, enc_channel_e=635.47, enc_amplifier_e=460.99, enc_shaper_e=442.85, enc_parallel_e=236.75, enc_series_e=386.63, enc_flicker_e=83.552, noise_in_pa=0.26106, noise_en_nv=3.3, noise_af_v2=3.3258e-12, input_cap_pf=4.0314, tpeak_ns=56.3, shape_fi=0.37363, shape_fv=1.2162, shape_fvf=3.3033, ballistic=0.99818, sum_cap_pf=0.46433, rate_peak_shift_pct=5.8419 | model_enc met: 0.593083 % (at most 10) at ss_0c_1v70<br>rate_peak_shift missed: 5.84189 % (at most 1) at ss_0c_1v70<br>model_own_enc met: 639.239 e (at most 1000) at ss_0c_1v70 |

## 2. ff_70c_1v70

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.3225, peak_v=1.2384, tmax_s=1.0462e-06, pulse_mv=84.1, tpeak_ns=43.45 | function_typical met: 84.1 mV (at least 72) at ff_70c_1v70<br>function met: 84.1 mV (at least 72) at ff_70c_1v70 |
| enc | base_v=1.2186, peak_v=1.1331, tmax_s=1.0458e-06, enc_e=742.42, r1_noise_uv=298.64, share_csa_pct=42.12, share_feedback_pct=6.504, share_ota1_pct=24.43, share_shaper_pct=14.87, share_ota2_pct=7.627, share_leakage_pct=4.077, share_bias_pct=0.2862, share_bench_pct=0.08525, share_sum_pct=100 | enc met: 742.4178 e (at most 1000) at ff_70c_1v70<br>enc_stretch missed: 742.4178 e (at most 700) at ff_70c_1v70<br>poly_noise met: 298.6412 uV (at least 1) at ff_70c_1v70<br>noise_share_sum met: 100 % (at least 99, at most 101) at ff_70c_1v70 |
| peak | base_v=1.3225, peak_v=1.2385, tmax_s=1.0461e-06, tpeak_ns=43.4 | peaking_time met: 43.4 ns (at least 42.5, at most 57.5) at ff_70c_1v70 |
| undershoot | ileak=0: base_v=1.3225, peak_v=0.89557, tmax_s=1.0456e-06, over_v=1.3226, undershoot_pct=0.024831<br>ileak=100n: base_v=1.2186, peak_v=0.78821, tmax_s=1.0456e-06, over_v=1.2187, undershoot_pct=0.018586 | undershoot met: 0.02483134 % (at most 2) at ff_70c_1v70 ileak=0; 2 values from 0.018586 to 0.024831 |
| leakage | base_v=1.2186..1.3225, peak_v=1.1331..1.2384, tmax_s=1.0458e-06..1.0462e-06, gain_mv_fc=21.025..21.379, baseline_shift_mv=103.81, gain_shift_pct=1.6837 | baseline_shift met: 103.81 mV (at most 300) at ff_70c_1v70<br>gain_shift met: 1.68371 % (at most 5) at ff_70c_1v70<br>gain met: 21.025 mV/fC (at least 18) at ff_70c_1v70; 2 values from 21.025 to 21.379 |
| inl | ileak=0: base_v=1.3225, peak_v=0.89467..1.3121, inl_pct=0.18202<br>ileak=100n: base_v=1.2186, peak_v=0.78729..1.208, inl_pct=0.10238 | inl met: 0.1820152 % (at most 1) at ff_70c_1v70 ileak=0; 2 values from 0.10238 to 0.18202 |
| power | supply_a=-0.00023659, power_uw=402.2 | power met: 402.195 uW (at most 500) at ff_70c_1v70<br>power_budget missed: 402.195 uW (at most 350) at ff_70c_1v70 |
| stab_csa | crossover_hz=1.6737e+07, phase_deg=-69.425, loop_3mhz_db=10.777, pm_deg=110.57 | pm_csa met: 110.5745 deg (at least 60) at ff_70c_1v70 |
| stab_stage1 | crossover_hz=1.2564e+07, phase_deg=-85.139, loop_3mhz_db=10.586, pm_deg=94.861 | pm_stage1 met: 94.86094 deg (at least 60) at ff_70c_1v70 |
| stab_stage2 | crossover_hz=1.672e+07, phase_deg=-106.43, loop_3mhz_db=18.028, pm_deg=73.568 | pm_stage2 met: 73.5684 deg (at least 60) at ff_70c_1v70 |
| dc | vg_v=0.71282, mf_isat_na=368.86, mf_vsd_mv=54.775, headroom_csa_mv=121.71, headroom_csa_peak_mv=173.96, headroom_replica_mv=282.49, headroom_replica_peak_mv=282.49, headroom_ota1_mv=137.22, headroom_ota1_peak_mv=-18.484, headroom_ota2_mv=54.677, headroom_ota2_peak_mv=54.797, headroom_level_shift_mv=165.69, headroom_level_shift_peak_mv=71.865, headroom_bias_mv=124.98, headroom_bias_peak_mv=124.98, sum_offset_mv=2.1244, cap_vov_mv=263.55 | replica_gate met: 0.7128241 V (at least 0.15) at ff_70c_1v70<br>feedback_drop met: 54.77548 mV (at most 150) at ff_70c_1v70<br>feedback_saturation met: 368.8611 nA (at least 200) at ff_70c_1v70<br>copy_offset met: 2.1244 mV (at most 5) at ff_70c_1v70<br>headroom_csa met: 121.7129 mV (at least 100) at ff_70c_1v70<br>headroom_csa_peak met: 173.9593 mV (at least 50) at ff_70c_1v70<br>headroom_replica met: 282.4862 mV (at least 100) at ff_70c_1v70<br>headroom_replica_peak met: 282.4854 mV (at least 50) at ff_70c_1v70<br>headroom_ota1 met: 137.2211 mV (at least 100) at ff_70c_1v70<br>headroom_ota1_peak missed: -18.4838 mV (at least 50) at ff_70c_1v70<br>headroom_ota2 missed: 54.67662 mV (at least 100) at ff_70c_1v70<br>headroom_ota2_peak met: 54.79732 mV (at least 50) at ff_70c_1v70<br>headroom_level_shift met: 165.6885 mV (at least 100) at ff_70c_1v70<br>headroom_level_shift_peak met: 71.86489 mV (at least 50) at ff_70c_1v70<br>headroom_bias met: 124.9829 mV (at least 100) at ff_70c_1v70<br>headroom_bias_peak met: 124.982 mV (at least 50) at ff_70c_1v70<br>capacitor_overdrive met: 263.5548 mV (at least 0) at ff_70c_1v70 |
| powerup | generator_a=1.4301e-06, base_v=1.3225, peak_v=1.2385, tmax_s=0.00010005, pulse_mv=83.912, tpeak_ns=43.45, generator_ua=1.4301 | powerup_pulse met: 83.912 mV (at least 72) at ff_70c_1v70<br>powerup_peak met: 43.45 ns (at least 42.5, at most 57.5) at ff_70c_1v70<br>generator_current met: 1.430065 uA (at least 0.8, at most 1.7) at ff_70c_1v70 |
| trim | base_v=1.32..1.324, peak_v=1.236..1.2404, tmax_s=1.0451e-06..1.047e-06, tpeak_code0_ns=42.3, gain_code0_mv_fc=21.013, tpeak_code8_ns=43.4, gain_code8_mv_fc=20.982, tpeak_code15_ns=44.3, gain_code15_mv_fc=20.904, tpeak_step_ns=0.9, gain_spread_pct=0.52227 | trim_order met: 0.9 ns (at least 0.1) at ff_70c_1v70<br>trim_gain_spread met: 0.5222742 % (at most 1) at ff_70c_1v70 |
| sensor | base_v=1.3225, peak_v=1.233..1.2433, tmax_s=1.0448e-06..1.0474e-06, pulse_2pf_mv=89.497, tpeak_2pf_ns=42.05, pulse_3pf_mv=84.1, pulse_4pf_mv=79.159, tpeak_4pf_ns=44.65, gain_change_pct=6.4174 | sensor_gain_change missed: 6.41736 % (at most 5) at ff_70c_1v70 |
| model | enc_error_pct=0.020869, enc_difference_pct=0.020869, enc_e=742.57, enc_channel_e=742.42, enc_amplifier_e=546.25, enc_shaper_e=503.02, enc_parallel_e=234.28, enc_series_e=485.61, enc_flicker_e=87.647, noise_in_pa=0.28889, noise_en_nv=3.5421, noise_af_v2=3.3904e-12, input_cap_pf=4.2135, tpeak_ns=42.9, shape_fi=0.39126, shape_fv=1.1592, shape_fvf=3.2572, ballistic=0.99712, sum_cap_pf=0.3709, rate_peak_shift_pct=4.7289 | model_enc met: 0.0208689 % (at most 10) at ff_70c_1v70<br>rate_peak_shift missed: 4.72887 % (at most 1) at ff_70c_1v70<br>model_own_enc met: 742.573 e (at most 1000) at ff_70c_1v70 |

## 3. ss_0c_1v70_passives_low

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.4505, peak_v=1.3671, tmax_s=1.0448e-06, pulse_mv=83.433, tpeak_ns=42.05 | function_typical met: 83.433 mV (at least 72) at ss_0c_1v70_passives_low<br>function met: 83.433 mV (at least 72) at ss_0c_1v70_passives_low |
| enc | base_v=1.3593, peak_v=1.2743, tmax_s=1.0434e-06, enc_e=625.73, r1_noise_uv=249.34, share_csa_pct=41.71, share_feedback_pct=6.068, share_ota1_pct=23.83, share_shaper_pct=12.67, share_ota2_pct=10.14, share_leakage_pct=5.149, share_bias_pct=0.3344, share_bench_pct=0.09947, share_sum_pct=100 | enc met: 625.7318 e (at most 1000) at ss_0c_1v70_passives_low<br>enc_stretch met: 625.7318 e (at most 700) at ss_0c_1v70_passives_low<br>poly_noise met: 249.3443 uV (at least 1) at ss_0c_1v70_passives_low<br>noise_share_sum met: 100 % (at least 99, at most 101) at ss_0c_1v70_passives_low |
| peak | base_v=1.4505, peak_v=1.3673, tmax_s=1.0449e-06, tpeak_ns=42.1 | peaking_time missed: 42.1 ns (at least 42.5, at most 57.5) at ss_0c_1v70_passives_low |
| undershoot | ileak=0: base_v=1.4505, peak_v=1.0225, tmax_s=1.0416e-06, over_v=1.4507, undershoot_pct=0.033409<br>ileak=100n: base_v=1.3593, peak_v=0.93302, tmax_s=1.0401e-06, over_v=1.3594, undershoot_pct=0.020645 | undershoot met: 0.03340942 % (at most 2) at ss_0c_1v70_passives_low ileak=0; 2 values from 0.020645 to 0.033409 |
| leakage | base_v=1.3593..1.4505, peak_v=1.2743..1.3671, tmax_s=1.0434e-06..1.0448e-06, gain_mv_fc=20.858..21.239, baseline_shift_mv=91.25, gain_shift_pct=1.8257 | baseline_shift met: 91.25 mV (at most 300) at ss_0c_1v70_passives_low<br>gain_shift met: 1.825661 % (at most 5) at ss_0c_1v70_passives_low<br>gain met: 20.85825 mV/fC (at least 18) at ss_0c_1v70_passives_low; 2 values from 20.858 to 21.239 |
| inl | ileak=0: base_v=1.4505, peak_v=1.0216..1.4405, inl_pct=0.252<br>ileak=100n: base_v=1.3593, peak_v=0.93216..1.3488, inl_pct=0.10822 | inl met: 0.2520036 % (at most 1) at ss_0c_1v70_passives_low ileak=0; 2 values from 0.10822 to 0.252 |
| power | supply_a=-0.00020779, power_uw=353.24 | power met: 353.2396 uW (at most 500) at ss_0c_1v70_passives_low<br>power_budget missed: 353.2396 uW (at most 350) at ss_0c_1v70_passives_low |
| stab_csa | crossover_hz=2.0672e+07, phase_deg=-72.093, loop_3mhz_db=12.026, pm_deg=107.91 | pm_csa met: 107.9067 deg (at least 60) at ss_0c_1v70_passives_low |
| stab_stage1 | crossover_hz=1.3832e+07, phase_deg=-93.892, loop_3mhz_db=11.982, pm_deg=86.108 | pm_stage1 met: 86.1082 deg (at least 60) at ss_0c_1v70_passives_low |
| stab_stage2 | crossover_hz=1.3847e+07, phase_deg=-109.94, loop_3mhz_db=15.399, pm_deg=70.058 | pm_stage2 met: 70.0579 deg (at least 60) at ss_0c_1v70_passives_low |
| dc | vg_v=0.23676, mf_isat_na=275.42, mf_vsd_mv=57.227, headroom_csa_mv=224.42, headroom_csa_peak_mv=202.21, headroom_replica_mv=179.7, headroom_replica_peak_mv=157.86, headroom_ota1_mv=106.87, headroom_ota1_peak_mv=83.677, headroom_ota2_mv=2.6996, headroom_ota2_peak_mv=48.034, headroom_level_shift_mv=469.39, headroom_level_shift_peak_mv=384.28, headroom_bias_mv=176.29, headroom_bias_peak_mv=176.29, sum_offset_mv=3.5276, cap_vov_mv=64.011 | replica_gate met: 0.2367612 V (at least 0.15) at ss_0c_1v70_passives_low<br>feedback_drop met: 57.22672 mV (at most 150) at ss_0c_1v70_passives_low<br>feedback_saturation met: 275.4181 nA (at least 200) at ss_0c_1v70_passives_low<br>copy_offset met: 3.52765 mV (at most 5) at ss_0c_1v70_passives_low<br>headroom_csa met: 224.4218 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_csa_peak met: 202.2126 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_replica met: 179.6991 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_replica_peak met: 157.856 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_ota1 met: 106.8657 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_ota1_peak met: 83.67731 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_ota2 missed: 2.699592 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_ota2_peak missed: 48.03438 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_level_shift met: 469.3916 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_level_shift_peak met: 384.2773 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_bias met: 176.2864 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_bias_peak met: 176.2853 mV (at least 50) at ss_0c_1v70_passives_low<br>capacitor_overdrive met: 64.01064 mV (at least 0) at ss_0c_1v70_passives_low |
| powerup | generator_a=1.2632e-06, base_v=1.4505, peak_v=1.367, tmax_s=0.00010004, pulse_mv=83.561, tpeak_ns=41.75, generator_ua=1.2632 | powerup_pulse met: 83.561 mV (at least 72) at ss_0c_1v70_passives_low<br>powerup_peak missed: 41.75 ns (at least 42.5, at most 57.5) at ss_0c_1v70_passives_low<br>generator_current met: 1.263153 uA (at least 0.8, at most 1.7) at ss_0c_1v70_passives_low |
| trim | base_v=1.4461..1.4527, peak_v=1.3632..1.3696, tmax_s=1.044e-06..1.0454e-06, tpeak_code0_ns=41.3, gain_code0_mv_fc=20.731, tpeak_code8_ns=42.1, gain_code8_mv_fc=20.814, tpeak_code15_ns=42.6, gain_code15_mv_fc=20.765, tpeak_step_ns=0.5, gain_spread_pct=0.39817 | trim_order met: 0.5 ns (at least 0.1) at ss_0c_1v70_passives_low<br>trim_gain_spread met: 0.3981711 % (at most 1) at ss_0c_1v70_passives_low |
| sensor | base_v=1.4505, peak_v=1.3617..1.372, tmax_s=1.0434e-06..1.046e-06, pulse_2pf_mv=88.811, tpeak_2pf_ns=40.65, pulse_3pf_mv=83.433, pulse_4pf_mv=78.501, tpeak_4pf_ns=43.25, gain_change_pct=6.4459 | sensor_gain_change missed: 6.445891 % (at most 5) at ss_0c_1v70_passives_low |
| model | enc_error_pct=0.46263, enc_difference_pct=0.46263, enc_e=628.63, enc_channel_e=625.73, enc_amplifier_e=464.59, enc_shaper_e=423.47, enc_parallel_e=206.14, enc_series_e=407.86, enc_flicker_e=83.662, noise_in_pa=0.26756, noise_en_nv=2.9292, noise_af_v2=3.2878e-12, input_cap_pf=4.0703, tpeak_ns=40.8, shape_fi=0.37082, shape_fv=1.217, shape_fvf=3.2755, ballistic=0.9965, sum_cap_pf=0.37245, rate_peak_shift_pct=4.1498 | model_enc met: 0.46263 % (at most 10) at ss_0c_1v70_passives_low<br>rate_peak_shift missed: 4.14982 % (at most 1) at ss_0c_1v70_passives_low<br>model_own_enc met: 628.627 e (at most 1000) at ss_0c_1v70_passives_low |

## 4. ff_70c_1v90_passives_high

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.5046, peak_v=1.421, tmax_s=1.062e-06, pulse_mv=83.516, tpeak_ns=59.25 | function_typical met: 83.516 mV (at least 72) at ff_70c_1v90_passives_high<br>function met: 83.516 mV (at least 72) at ff_70c_1v90_passives_high |
| enc | base_v=1.3626, peak_v=1.2772, tmax_s=1.062e-06, enc_e=740.4, r1_noise_uv=313.06, share_csa_pct=34.91, share_feedback_pct=8.105, share_ota1_pct=26.94, share_shaper_pct=17.58, share_ota2_pct=6.444, share_leakage_pct=5.659, share_bias_pct=0.2964, share_bench_pct=0.06966, share_sum_pct=100 | enc met: 740.404 e (at most 1000) at ff_70c_1v90_passives_high<br>enc_stretch missed: 740.404 e (at most 700) at ff_70c_1v90_passives_high<br>poly_noise met: 313.0638 uV (at least 1) at ff_70c_1v90_passives_high<br>noise_share_sum met: 100 % (at least 99, at most 101) at ff_70c_1v90_passives_high |
| peak | base_v=1.5046, peak_v=1.4212, tmax_s=1.0621e-06, tpeak_ns=59.3 | peaking_time missed: 59.3 ns (at least 42.5, at most 57.5) at ff_70c_1v90_passives_high |
| undershoot | ileak=0: base_v=1.5046, peak_v=1.0775, tmax_s=1.0611e-06, over_v=1.5046, undershoot_pct=0.021777<br>ileak=100n: base_v=1.3626, peak_v=0.92754, tmax_s=1.0616e-06, over_v=1.3627, undershoot_pct=0.017698 | undershoot met: 0.0217769 % (at most 2) at ff_70c_1v90_passives_high ileak=0; 2 values from 0.017698 to 0.021777 |
| leakage | base_v=1.3626..1.5046, peak_v=1.2772..1.421, tmax_s=1.062e-06, gain_mv_fc=20.879..21.358, baseline_shift_mv=141.93, gain_shift_pct=2.2966 | baseline_shift met: 141.93 mV (at most 300) at ff_70c_1v90_passives_high<br>gain_shift met: 2.296566 % (at most 5) at ff_70c_1v90_passives_high<br>gain met: 20.879 mV/fC (at least 18) at ff_70c_1v90_passives_high; 2 values from 20.879 to 21.358 |
| inl | ileak=0: base_v=1.5046, peak_v=1.0766..1.4942, inl_pct=0.36154<br>ileak=100n: base_v=1.3626, peak_v=0.92666..1.352, inl_pct=0.32204 | inl met: 0.3615432 % (at most 1) at ff_70c_1v90_passives_high ileak=0; 2 values from 0.32204 to 0.36154 |
| power | supply_a=-0.00018356, power_uw=348.76 | power met: 348.7585 uW (at most 500) at ff_70c_1v90_passives_high<br>power_budget met: 348.7585 uW (at most 350) at ff_70c_1v90_passives_high |
| stab_csa | crossover_hz=1.6639e+07, phase_deg=-77.654, loop_3mhz_db=9.756, pm_deg=102.35 | pm_csa met: 102.3464 deg (at least 60) at ff_70c_1v90_passives_high |
| stab_stage1 | crossover_hz=8.1568e+06, phase_deg=-81.169, loop_3mhz_db=7.3122, pm_deg=98.831 | pm_stage1 met: 98.83101 deg (at least 60) at ff_70c_1v90_passives_high |
| stab_stage2 | crossover_hz=1.2057e+07, phase_deg=-107.08, loop_3mhz_db=15.515, pm_deg=72.923 | pm_stage2 met: 72.9229 deg (at least 60) at ff_70c_1v90_passives_high |
| dc | vg_v=0.96317, mf_isat_na=290.91, mf_vsd_mv=58.818, headroom_csa_mv=107.53, headroom_csa_peak_mv=98.702, headroom_replica_mv=271.32, headroom_replica_peak_mv=271.32, headroom_ota1_mv=108.23, headroom_ota1_peak_mv=102.18, headroom_ota2_mv=103.73, headroom_ota2_peak_mv=54.297, headroom_level_shift_mv=129.27, headroom_level_shift_peak_mv=45.307, headroom_bias_mv=181.05, headroom_bias_peak_mv=180.94, sum_offset_mv=3.0838, cap_vov_mv=307.14 | replica_gate met: 0.9631732 V (at least 0.15) at ff_70c_1v90_passives_high<br>feedback_drop met: 58.81823 mV (at most 150) at ff_70c_1v90_passives_high<br>feedback_saturation met: 290.9084 nA (at least 200) at ff_70c_1v90_passives_high<br>copy_offset met: 3.08384 mV (at most 5) at ff_70c_1v90_passives_high<br>headroom_csa met: 107.5288 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_csa_peak met: 98.70246 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_replica met: 271.3177 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_replica_peak met: 271.3168 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_ota1 met: 108.227 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_ota1_peak met: 102.1849 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_ota2 met: 103.7284 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_ota2_peak met: 54.29667 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_level_shift met: 129.2673 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_level_shift_peak missed: 45.30692 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_bias met: 181.0541 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_bias_peak met: 180.9423 mV (at least 50) at ff_70c_1v90_passives_high<br>capacitor_overdrive met: 307.1391 mV (at least 0) at ff_70c_1v90_passives_high |
| powerup | generator_a=1.085e-06, base_v=1.5046, peak_v=1.4213, tmax_s=0.00010006, pulse_mv=83.289, tpeak_ns=59.25, generator_ua=1.085 | powerup_pulse met: 83.289 mV (at least 72) at ff_70c_1v90_passives_high<br>powerup_peak missed: 59.25 ns (at least 42.5, at most 57.5) at ff_70c_1v90_passives_high<br>generator_current met: 1.085035 uA (at least 0.8, at most 1.7) at ff_70c_1v90_passives_high |
| trim | base_v=1.5001..1.5076, peak_v=1.4168..1.4244, tmax_s=1.0602e-06..1.0634e-06, tpeak_code0_ns=57.5, gain_code0_mv_fc=20.822, tpeak_code8_ns=59.3, gain_code8_mv_fc=20.835, tpeak_code15_ns=60.7, gain_code15_mv_fc=20.789, tpeak_step_ns=1.4, gain_spread_pct=0.22339 | trim_order met: 1.4 ns (at least 0.1) at ff_70c_1v90_passives_high<br>trim_gain_spread met: 0.2233923 % (at most 1) at ff_70c_1v90_passives_high |
| sensor | base_v=1.5046, peak_v=1.4164..1.4253, tmax_s=1.0602e-06..1.0636e-06, pulse_2pf_mv=88.105, tpeak_2pf_ns=57.45, pulse_3pf_mv=83.516, pulse_4pf_mv=79.221, tpeak_4pf_ns=60.85, gain_change_pct=5.4948 | sensor_gain_change missed: 5.494755 % (at most 5) at ff_70c_1v90_passives_high |
| model | enc_error_pct=0.11851, enc_difference_pct=0.11851, enc_e=741.28, enc_channel_e=740.4, enc_amplifier_e=524.4, enc_shaper_e=523.93, enc_parallel_e=271.17, enc_series_e=440.67, enc_flicker_e=85.255, noise_in_pa=0.28364, noise_en_nv=3.8434, noise_af_v2=3.2967e-12, input_cap_pf=4.1516, tpeak_ns=59.3, shape_fi=0.39446, shape_fv=1.1575, shape_fvf=3.2738, ballistic=0.9985, sum_cap_pf=0.46914, rate_peak_shift_pct=6.6922 | model_enc met: 0.11851 % (at most 10) at ff_70c_1v90_passives_high<br>rate_peak_shift missed: 6.69222 % (at most 1) at ff_70c_1v90_passives_high<br>model_own_enc met: 741.281 e (at most 1000) at ff_70c_1v90_passives_high |
