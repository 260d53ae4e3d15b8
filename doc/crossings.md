# Nukar corner crossings

This file is written by `make crossings` (tools/crossings.py) from one `signoff sim` run of every bench of the channel at each crossing below, with nukar_front simulated from its extraction and the other blocks from their schematics, and no mismatch samples. Do not edit it by hand. The verdicts are signoff's own, against the channel's rows.

The crossings are the corners that the specification's ranges allow beyond the five signed-off ones.

| Crossing | Transistors, supply, temperature, passives |
|---|---|
| ss_0c_1v70 | ss transistors, 1.7 V, 0 C, high passives |
| ff_70c_1v70 | ff transistors, 1.7 V, 70 C, low passives |
| ss_0c_1v70_passives_low | ss transistors, 1.7 V, 0 C, low passives |
| ff_70c_1v90_passives_high | ff transistors, 1.9 V, 70 C, high passives |

Rows missed over all crossings: 21.

## 1. ss_0c_1v70

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.4466, peak_v=1.3653, tmax_s=1.06e-06, pulse_mv=81.325, tpeak_ns=57.25 | function_typical met: 81.325 mV (at least 72) at ss_0c_1v70<br>function met: 81.325 mV (at least 72) at ss_0c_1v70 |
| enc | base_v=1.3258, peak_v=1.2437, tmax_s=1.0592e-06, enc_e=635.27, r1_noise_uv=244.13, share_csa_pct=36.8, share_feedback_pct=7.208, share_ota1_pct=25.97, share_shaper_pct=13.22, share_ota2_pct=9.472, share_leakage_pct=6.909, share_bias_pct=0.3217, share_bench_pct=0.09955, share_sum_pct=100 | enc met: 635.2703 e (at most 1000) at ss_0c_1v70<br>enc_stretch met: 635.2703 e (at most 700) at ss_0c_1v70<br>poly_noise met: 244.1315 uV (at least 1) at ss_0c_1v70<br>noise_share_sum met: 100 % (at least 99, at most 101) at ss_0c_1v70 |
| peak | base_v=1.4466, peak_v=1.3654, tmax_s=1.06e-06, tpeak_ns=57.3 | peaking_time met: 57.3 ns (at least 42.5, at most 57.5) at ss_0c_1v70 |
| undershoot | ileak=0: base_v=1.4466, peak_v=1.0334, tmax_s=1.0566e-06, over_v=1.4467, undershoot_pct=0.038002<br>ileak=100n: base_v=1.3258, peak_v=0.91515, tmax_s=1.0536e-06, over_v=1.3258, undershoot_pct=0.017534 | undershoot met: 0.03800192 % (at most 2) at ss_0c_1v70 ileak=0; 2 values from 0.017534 to 0.038002 |
| leakage | base_v=1.3258..1.4466, peak_v=1.2437..1.3653, tmax_s=1.0592e-06..1.06e-06, gain_mv_fc=20.331..20.517, baseline_shift_mv=120.82, gain_shift_pct=0.91239 | baseline_shift met: 120.82 mV (at most 300) at ss_0c_1v70<br>gain_shift met: 0.9123863 % (at most 5) at ss_0c_1v70<br>gain met: 20.33125 mV/fC (at least 18) at ss_0c_1v70; 2 values from 20.331 to 20.517 |
| inl | ileak=0: base_v=1.4466, peak_v=1.0326..1.4367, inl_pct=0.15132<br>ileak=100n: base_v=1.3258, peak_v=0.91434..1.3156, inl_pct=0.12128 | inl met: 0.151322 % (at most 1) at ss_0c_1v70 ileak=0; 2 values from 0.12128 to 0.15132 |
| power | supply_a=-0.00015349, power_uw=260.93 | power met: 260.9321 uW (at most 500) at ss_0c_1v70<br>power_budget met: 260.9321 uW (at most 350) at ss_0c_1v70 |
| stab_csa | crossover_hz=1.8429e+07, phase_deg=-80.178, loop_3mhz_db=10.275, pm_deg=99.822 | pm_csa met: 99.82198 deg (at least 60) at ss_0c_1v70 |
| stab_stage1 | crossover_hz=9.2983e+06, phase_deg=-92.545, loop_3mhz_db=8.8814, pm_deg=87.455 | pm_stage1 met: 87.45538 deg (at least 60) at ss_0c_1v70 |
| stab_stage2 | crossover_hz=1.0568e+07, phase_deg=-110.53, loop_3mhz_db=13.598, pm_deg=69.474 | pm_stage2 met: 69.4743 deg (at least 60) at ss_0c_1v70 |
| dc | vg_v=0.28242, mf_isat_na=207.36, mf_vsd_mv=63.657, headroom_csa_mv=121.42, headroom_csa_peak_mv=106.41, headroom_replica_mv=229.62, headroom_replica_peak_mv=211.02, headroom_ota1_mv=90.457, headroom_ota1_peak_mv=68.783, headroom_ota2_mv=37.074, headroom_ota2_peak_mv=46.566, headroom_level_shift_mv=461.82, headroom_level_shift_peak_mv=362.15, headroom_bias_mv=324.32, headroom_bias_peak_mv=324.32, sum_offset_mv=3.2526, cap_vov_mv=47.371 | replica_gate met: 0.2824155 V (at least 0.15) at ss_0c_1v70<br>feedback_drop met: 63.65724 mV (at most 150) at ss_0c_1v70<br>feedback_saturation met: 207.3599 nA (at least 200) at ss_0c_1v70<br>copy_offset met: 3.25256 mV (at most 5) at ss_0c_1v70<br>headroom_csa met: 121.419 mV (at least 100) at ss_0c_1v70<br>headroom_csa_peak met: 106.4132 mV (at least 50) at ss_0c_1v70<br>headroom_replica met: 229.6196 mV (at least 100) at ss_0c_1v70<br>headroom_replica_peak met: 211.024 mV (at least 50) at ss_0c_1v70<br>headroom_ota1 missed: 90.45677 mV (at least 100) at ss_0c_1v70<br>headroom_ota1_peak met: 68.78313 mV (at least 50) at ss_0c_1v70<br>headroom_ota2 missed: 37.07387 mV (at least 100) at ss_0c_1v70<br>headroom_ota2_peak missed: 46.56613 mV (at least 50) at ss_0c_1v70<br>headroom_level_shift met: 461.8199 mV (at least 100) at ss_0c_1v70<br>headroom_level_shift_peak met: 362.1525 mV (at least 50) at ss_0c_1v70<br>headroom_bias met: 324.3187 mV (at least 100) at ss_0c_1v70<br>headroom_bias_peak met: 324.3172 mV (at least 50) at ss_0c_1v70<br>capacitor_overdrive met: 47.37064 mV (at least 0) at ss_0c_1v70 |
| powerup | generator_a=9.3931e-07, base_v=1.4466, peak_v=1.3652, tmax_s=0.00010006, pulse_mv=81.437, tpeak_ns=56.95, generator_ua=0.93931 | powerup_pulse met: 81.437 mV (at least 72) at ss_0c_1v70<br>powerup_peak met: 56.95 ns (at least 42.5, at most 57.5) at ss_0c_1v70<br>generator_current met: 0.9393079 uA (at least 0.8, at most 1.7) at ss_0c_1v70 |
| trim | base_v=1.4415..1.4492, peak_v=1.361..1.3681, tmax_s=1.0591e-06..1.0608e-06, tpeak_code0_ns=56.3, gain_code0_mv_fc=20.13, tpeak_code8_ns=57.3, gain_code8_mv_fc=20.288, tpeak_code15_ns=58.1, gain_code15_mv_fc=20.288, tpeak_step_ns=0.8, gain_spread_pct=0.78427 | trim_order met: 0.8 ns (at least 0.1) at ss_0c_1v70<br>trim_gain_spread met: 0.7842679 % (at most 1) at ss_0c_1v70 |
| sensor | base_v=1.4466, peak_v=1.3606..1.3696, tmax_s=1.0584e-06..1.0616e-06, pulse_2pf_mv=86.007, tpeak_2pf_ns=55.65, pulse_3pf_mv=81.325, pulse_4pf_mv=76.96, tpeak_4pf_ns=58.85, gain_change_pct=5.7571 | sensor_gain_change missed: 5.757147 % (at most 5) at ss_0c_1v70 |

## 2. ff_70c_1v70

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.3214, peak_v=1.2374, tmax_s=1.0462e-06, pulse_mv=84.05, tpeak_ns=43.45 | function_typical met: 84.05 mV (at least 72) at ff_70c_1v70<br>function met: 84.05 mV (at least 72) at ff_70c_1v70 |
| enc | base_v=1.2176, peak_v=1.1321, tmax_s=1.0458e-06, enc_e=741.96, r1_noise_uv=299.03, share_csa_pct=41.99, share_feedback_pct=6.545, share_ota1_pct=24.48, share_shaper_pct=14.89, share_ota2_pct=7.641, share_leakage_pct=4.085, share_bias_pct=0.2862, share_bench_pct=0.08544, share_sum_pct=100 | enc met: 741.9565 e (at most 1000) at ff_70c_1v70<br>enc_stretch missed: 741.9565 e (at most 700) at ff_70c_1v70<br>poly_noise met: 299.0283 uV (at least 1) at ff_70c_1v70<br>noise_share_sum met: 100 % (at least 99, at most 101) at ff_70c_1v70 |
| peak | base_v=1.3214, peak_v=1.2376, tmax_s=1.0461e-06, tpeak_ns=43.4 | peaking_time met: 43.4 ns (at least 42.5, at most 57.5) at ff_70c_1v70 |
| undershoot | ileak=0: base_v=1.3214, peak_v=0.89473, tmax_s=1.0456e-06, over_v=1.3216, undershoot_pct=0.024841<br>ileak=100n: base_v=1.2176, peak_v=0.78724, tmax_s=1.0456e-06, over_v=1.2177, undershoot_pct=0.018589 | undershoot met: 0.02484099 % (at most 2) at ff_70c_1v70 ileak=0; 2 values from 0.018589 to 0.024841 |
| leakage | base_v=1.2176..1.3214, peak_v=1.1321..1.2374, tmax_s=1.0458e-06..1.0462e-06, gain_mv_fc=21.012..21.374, baseline_shift_mv=103.85, gain_shift_pct=1.719 | baseline_shift met: 103.85 mV (at most 300) at ff_70c_1v70<br>gain_shift met: 1.718977 % (at most 5) at ff_70c_1v70<br>gain met: 21.0125 mV/fC (at least 18) at ff_70c_1v70; 2 values from 21.012 to 21.374 |
| inl | ileak=0: base_v=1.3214, peak_v=0.89383..1.3111, inl_pct=0.18603<br>ileak=100n: base_v=1.2176, peak_v=0.78632..1.207, inl_pct=0.10444 | inl met: 0.1860336 % (at most 1) at ff_70c_1v70 ileak=0; 2 values from 0.10444 to 0.18603 |
| power | supply_a=-0.00023647, power_uw=402 | power met: 402.001 uW (at most 500) at ff_70c_1v70<br>power_budget missed: 402.001 uW (at most 350) at ff_70c_1v70 |
| stab_csa | crossover_hz=1.6598e+07, phase_deg=-69.379, loop_3mhz_db=10.744, pm_deg=110.62 | pm_csa met: 110.6209 deg (at least 60) at ff_70c_1v70 |
| stab_stage1 | crossover_hz=1.2564e+07, phase_deg=-85.052, loop_3mhz_db=10.576, pm_deg=94.948 | pm_stage1 met: 94.94793 deg (at least 60) at ff_70c_1v70 |
| stab_stage2 | crossover_hz=1.6753e+07, phase_deg=-106.4, loop_3mhz_db=18.052, pm_deg=73.599 | pm_stage2 met: 73.5992 deg (at least 60) at ff_70c_1v70 |
| dc | vg_v=0.71282, mf_isat_na=368.86, mf_vsd_mv=54.501, headroom_csa_mv=120.12, headroom_csa_peak_mv=126.67, headroom_replica_mv=282.49, headroom_replica_peak_mv=282.49, headroom_ota1_mv=137.31, headroom_ota1_peak_mv=-19.064, headroom_ota2_mv=55.663, headroom_ota2_peak_mv=54.865, headroom_level_shift_mv=164.09, headroom_level_shift_peak_mv=70.499, headroom_bias_mv=178.82, headroom_bias_peak_mv=178.82, sum_offset_mv=2.1529, cap_vov_mv=264.41 | replica_gate met: 0.7128242 V (at least 0.15) at ff_70c_1v70<br>feedback_drop met: 54.50099 mV (at most 150) at ff_70c_1v70<br>feedback_saturation met: 368.8611 nA (at least 200) at ff_70c_1v70<br>copy_offset met: 2.1529 mV (at most 5) at ff_70c_1v70<br>headroom_csa met: 120.1221 mV (at least 100) at ff_70c_1v70<br>headroom_csa_peak met: 126.6716 mV (at least 50) at ff_70c_1v70<br>headroom_replica met: 282.4862 mV (at least 100) at ff_70c_1v70<br>headroom_replica_peak met: 282.4854 mV (at least 50) at ff_70c_1v70<br>headroom_ota1 met: 137.3062 mV (at least 100) at ff_70c_1v70<br>headroom_ota1_peak missed: -19.06421 mV (at least 50) at ff_70c_1v70<br>headroom_ota2 missed: 55.66265 mV (at least 100) at ff_70c_1v70<br>headroom_ota2_peak met: 54.86544 mV (at least 50) at ff_70c_1v70<br>headroom_level_shift met: 164.0945 mV (at least 100) at ff_70c_1v70<br>headroom_level_shift_peak met: 70.49949 mV (at least 50) at ff_70c_1v70<br>headroom_bias met: 178.8174 mV (at least 100) at ff_70c_1v70<br>headroom_bias_peak met: 178.8165 mV (at least 50) at ff_70c_1v70<br>capacitor_overdrive met: 264.4133 mV (at least 0) at ff_70c_1v70 |
| powerup | generator_a=1.4301e-06, base_v=1.3215, peak_v=1.2376, tmax_s=0.00010005, pulse_mv=83.862, tpeak_ns=43.45, generator_ua=1.4301 | powerup_pulse met: 83.862 mV (at least 72) at ff_70c_1v70<br>powerup_peak met: 43.45 ns (at least 42.5, at most 57.5) at ff_70c_1v70<br>generator_current met: 1.430065 uA (at least 0.8, at most 1.7) at ff_70c_1v70 |
| trim | base_v=1.319..1.323, peak_v=1.235..1.2395, tmax_s=1.0451e-06..1.047e-06, tpeak_code0_ns=42.3, gain_code0_mv_fc=21, tpeak_code8_ns=43.4, gain_code8_mv_fc=20.969, tpeak_code15_ns=44.3, gain_code15_mv_fc=20.891, tpeak_step_ns=0.9, gain_spread_pct=0.52259 | trim_order met: 0.9 ns (at least 0.1) at ff_70c_1v70<br>trim_gain_spread met: 0.5225857 % (at most 1) at ff_70c_1v70 |
| sensor | base_v=1.3214, peak_v=1.232..1.2424, tmax_s=1.0448e-06..1.0474e-06, pulse_2pf_mv=89.465, tpeak_2pf_ns=42.05, pulse_3pf_mv=84.05, pulse_4pf_mv=79.095, tpeak_4pf_ns=44.65, gain_change_pct=6.4426 | sensor_gain_change missed: 6.442594 % (at most 5) at ff_70c_1v70 |

## 3. ss_0c_1v70_passives_low

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.4497, peak_v=1.3662, tmax_s=1.0448e-06, pulse_mv=83.501, tpeak_ns=42.05 | function_typical met: 83.501 mV (at least 72) at ss_0c_1v70_passives_low<br>function met: 83.501 mV (at least 72) at ss_0c_1v70_passives_low |
| enc | base_v=1.3585, peak_v=1.2735, tmax_s=1.0434e-06, enc_e=625.28, r1_noise_uv=249.37, share_csa_pct=41.61, share_feedback_pct=6.107, share_ota1_pct=23.85, share_shaper_pct=12.7, share_ota2_pct=10.15, share_leakage_pct=5.157, share_bias_pct=0.3322, share_bench_pct=0.09971, share_sum_pct=100 | enc met: 625.2831 e (at most 1000) at ss_0c_1v70_passives_low<br>enc_stretch met: 625.2831 e (at most 700) at ss_0c_1v70_passives_low<br>poly_noise met: 249.3653 uV (at least 1) at ss_0c_1v70_passives_low<br>noise_share_sum met: 100 % (at least 99, at most 101) at ss_0c_1v70_passives_low |
| peak | base_v=1.4497, peak_v=1.3664, tmax_s=1.0448e-06, tpeak_ns=42 | peaking_time missed: 42 ns (at least 42.5, at most 57.5) at ss_0c_1v70_passives_low |
| undershoot | ileak=0: base_v=1.4497, peak_v=1.0216, tmax_s=1.0416e-06, over_v=1.4499, undershoot_pct=0.034339<br>ileak=100n: base_v=1.3585, peak_v=0.93209, tmax_s=1.0401e-06, over_v=1.3586, undershoot_pct=0.020638 | undershoot met: 0.03433905 % (at most 2) at ss_0c_1v70_passives_low ileak=0; 2 values from 0.020638 to 0.034339 |
| leakage | base_v=1.3585..1.4497, peak_v=1.2735..1.3662, tmax_s=1.0434e-06..1.0448e-06, gain_mv_fc=20.875..21.247, baseline_shift_mv=91.23, gain_shift_pct=1.7815 | baseline_shift met: 91.23 mV (at most 300) at ss_0c_1v70_passives_low<br>gain_shift met: 1.781531 % (at most 5) at ss_0c_1v70_passives_low<br>gain met: 20.87525 mV/fC (at least 18) at ss_0c_1v70_passives_low; 2 values from 20.875 to 21.247 |
| inl | ileak=0: base_v=1.4497, peak_v=1.0208..1.4397, inl_pct=0.24523<br>ileak=100n: base_v=1.3585, peak_v=0.93123..1.348, inl_pct=0.10975 | inl met: 0.2452349 % (at most 1) at ss_0c_1v70_passives_low ileak=0; 2 values from 0.10975 to 0.24523 |
| power | supply_a=-0.00020771, power_uw=353.1 | power met: 353.0997 uW (at most 500) at ss_0c_1v70_passives_low<br>power_budget missed: 353.0997 uW (at most 350) at ss_0c_1v70_passives_low |
| stab_csa | crossover_hz=2.0657e+07, phase_deg=-72.16, loop_3mhz_db=12.035, pm_deg=107.84 | pm_csa met: 107.8396 deg (at least 60) at ss_0c_1v70_passives_low |
| stab_stage1 | crossover_hz=1.3836e+07, phase_deg=-93.829, loop_3mhz_db=11.974, pm_deg=86.171 | pm_stage1 met: 86.17148 deg (at least 60) at ss_0c_1v70_passives_low |
| stab_stage2 | crossover_hz=1.3882e+07, phase_deg=-109.93, loop_3mhz_db=15.433, pm_deg=70.07 | pm_stage2 met: 70.0702 deg (at least 60) at ss_0c_1v70_passives_low |
| dc | vg_v=0.23676, mf_isat_na=275.42, mf_vsd_mv=56.865, headroom_csa_mv=181.93, headroom_csa_peak_mv=167.2, headroom_replica_mv=179.7, headroom_replica_peak_mv=157.75, headroom_ota1_mv=106.85, headroom_ota1_peak_mv=83.668, headroom_ota2_mv=3.431, headroom_ota2_peak_mv=48.032, headroom_level_shift_mv=469.54, headroom_level_shift_peak_mv=382.89, headroom_bias_mv=224.75, headroom_bias_peak_mv=224.75, sum_offset_mv=3.5081, cap_vov_mv=64.732 | replica_gate met: 0.2367613 V (at least 0.15) at ss_0c_1v70_passives_low<br>feedback_drop met: 56.86486 mV (at most 150) at ss_0c_1v70_passives_low<br>feedback_saturation met: 275.4181 nA (at least 200) at ss_0c_1v70_passives_low<br>copy_offset met: 3.50807 mV (at most 5) at ss_0c_1v70_passives_low<br>headroom_csa met: 181.9348 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_csa_peak met: 167.2027 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_replica met: 179.6992 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_replica_peak met: 157.754 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_ota1 met: 106.8473 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_ota1_peak met: 83.66768 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_ota2 missed: 3.430977 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_ota2_peak missed: 48.03196 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_level_shift met: 469.5363 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_level_shift_peak met: 382.8892 mV (at least 50) at ss_0c_1v70_passives_low<br>headroom_bias met: 224.7528 mV (at least 100) at ss_0c_1v70_passives_low<br>headroom_bias_peak met: 224.7518 mV (at least 50) at ss_0c_1v70_passives_low<br>capacitor_overdrive met: 64.73224 mV (at least 0) at ss_0c_1v70_passives_low |
| powerup | generator_a=1.2632e-06, base_v=1.4497, peak_v=1.3661, tmax_s=0.00010004, pulse_mv=83.63, tpeak_ns=41.75, generator_ua=1.2632 | powerup_pulse met: 83.63 mV (at least 72) at ss_0c_1v70_passives_low<br>powerup_peak missed: 41.75 ns (at least 42.5, at most 57.5) at ss_0c_1v70_passives_low<br>generator_current met: 1.263153 uA (at least 0.8, at most 1.7) at ss_0c_1v70_passives_low |
| trim | base_v=1.4453..1.4519, peak_v=1.3624..1.3688, tmax_s=1.044e-06..1.0454e-06, tpeak_code0_ns=41.3, gain_code0_mv_fc=20.747, tpeak_code8_ns=42, gain_code8_mv_fc=20.831, tpeak_code15_ns=42.6, gain_code15_mv_fc=20.783, tpeak_step_ns=0.6, gain_spread_pct=0.40217 | trim_order met: 0.6 ns (at least 0.1) at ss_0c_1v70_passives_low<br>trim_gain_spread met: 0.4021725 % (at most 1) at ss_0c_1v70_passives_low |
| sensor | base_v=1.4497, peak_v=1.3608..1.3712, tmax_s=1.0434e-06..1.046e-06, pulse_2pf_mv=88.882, tpeak_2pf_ns=40.65, pulse_3pf_mv=83.501, pulse_4pf_mv=78.565, tpeak_4pf_ns=43.25, gain_change_pct=6.4442 | sensor_gain_change missed: 6.444234 % (at most 5) at ss_0c_1v70_passives_low |

## 4. ff_70c_1v90_passives_high

The table below gives each bench's printed figures and the rows that signoff judged on them.

| Bench | Figures | Rows |
|---|---|---|
| channel | base_v=1.5035, peak_v=1.4202, tmax_s=1.0622e-06, pulse_mv=83.359, tpeak_ns=59.45 | function_typical met: 83.359 mV (at least 72) at ff_70c_1v90_passives_high<br>function met: 83.359 mV (at least 72) at ff_70c_1v90_passives_high |
| enc | base_v=1.3615, peak_v=1.2762, tmax_s=1.0622e-06, enc_e=740.41, r1_noise_uv=313.77, share_csa_pct=34.8, share_feedback_pct=8.159, share_ota1_pct=26.95, share_shaper_pct=17.6, share_ota2_pct=6.461, share_leakage_pct=5.668, share_bias_pct=0.2921, share_bench_pct=0.06983, share_sum_pct=100 | enc met: 740.4114 e (at most 1000) at ff_70c_1v90_passives_high<br>enc_stretch missed: 740.4114 e (at most 700) at ff_70c_1v90_passives_high<br>poly_noise met: 313.7702 uV (at least 1) at ff_70c_1v90_passives_high<br>noise_share_sum met: 100 % (at least 99, at most 101) at ff_70c_1v90_passives_high |
| peak | base_v=1.5035, peak_v=1.4203, tmax_s=1.0622e-06, tpeak_ns=59.4 | peaking_time missed: 59.4 ns (at least 42.5, at most 57.5) at ff_70c_1v90_passives_high |
| undershoot | ileak=0: base_v=1.5035, peak_v=1.0772, tmax_s=1.0611e-06, over_v=1.5036, undershoot_pct=0.022046<br>ileak=100n: base_v=1.3615, peak_v=0.92691, tmax_s=1.0621e-06, over_v=1.3616, undershoot_pct=0.017719 | undershoot met: 0.02204637 % (at most 2) at ff_70c_1v90_passives_high ileak=0; 2 values from 0.017719 to 0.022046 |
| leakage | base_v=1.3615..1.5035, peak_v=1.2762..1.4202, tmax_s=1.0622e-06, gain_mv_fc=20.84..21.329, baseline_shift_mv=142.05, gain_shift_pct=2.3484 | baseline_shift met: 142.05 mV (at most 300) at ff_70c_1v90_passives_high<br>gain_shift met: 2.348391 % (at most 5) at ff_70c_1v90_passives_high<br>gain met: 20.83975 mV/fC (at least 18) at ff_70c_1v90_passives_high; 2 values from 20.84 to 21.329 |
| inl | ileak=0: base_v=1.5035, peak_v=1.0762..1.4932, inl_pct=0.36718<br>ileak=100n: base_v=1.3615, peak_v=0.92602..1.3509, inl_pct=0.32562 | inl met: 0.367177 % (at most 1) at ff_70c_1v90_passives_high ileak=0; 2 values from 0.32562 to 0.36718 |
| power | supply_a=-0.0001834, power_uw=348.47 | power met: 348.4674 uW (at most 500) at ff_70c_1v90_passives_high<br>power_budget met: 348.4674 uW (at most 350) at ff_70c_1v90_passives_high |
| stab_csa | crossover_hz=1.6368e+07, phase_deg=-77.606, loop_3mhz_db=9.6542, pm_deg=102.39 | pm_csa met: 102.3936 deg (at least 60) at ff_70c_1v90_passives_high |
| stab_stage1 | crossover_hz=8.1631e+06, phase_deg=-80.971, loop_3mhz_db=7.3005, pm_deg=99.029 | pm_stage1 met: 99.02863 deg (at least 60) at ff_70c_1v90_passives_high |
| stab_stage2 | crossover_hz=1.2066e+07, phase_deg=-107.05, loop_3mhz_db=15.523, pm_deg=72.948 | pm_stage2 met: 72.9484 deg (at least 60) at ff_70c_1v90_passives_high |
| dc | vg_v=0.96317, mf_isat_na=290.91, mf_vsd_mv=58.546, headroom_csa_mv=70.478, headroom_csa_peak_mv=55.502, headroom_replica_mv=271.32, headroom_replica_peak_mv=271.32, headroom_ota1_mv=108.31, headroom_ota1_peak_mv=102.19, headroom_ota2_mv=104.74, headroom_ota2_peak_mv=54.457, headroom_level_shift_mv=127.9, headroom_level_shift_peak_mv=44.352, headroom_bias_mv=181.05, headroom_bias_peak_mv=180.94, sum_offset_mv=3.1189, cap_vov_mv=307.92 | replica_gate met: 0.9631734 V (at least 0.15) at ff_70c_1v90_passives_high<br>feedback_drop met: 58.5459 mV (at most 150) at ff_70c_1v90_passives_high<br>feedback_saturation met: 290.9085 nA (at least 200) at ff_70c_1v90_passives_high<br>copy_offset met: 3.11885 mV (at most 5) at ff_70c_1v90_passives_high<br>headroom_csa missed: 70.47786 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_csa_peak met: 55.50211 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_replica met: 271.3177 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_replica_peak met: 271.3168 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_ota1 met: 108.3094 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_ota1_peak met: 102.1854 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_ota2 met: 104.7357 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_ota2_peak met: 54.45738 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_level_shift met: 127.9006 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_level_shift_peak missed: 44.35214 mV (at least 50) at ff_70c_1v90_passives_high<br>headroom_bias met: 181.0541 mV (at least 100) at ff_70c_1v90_passives_high<br>headroom_bias_peak met: 180.9419 mV (at least 50) at ff_70c_1v90_passives_high<br>capacitor_overdrive met: 307.9161 mV (at least 0) at ff_70c_1v90_passives_high |
| powerup | generator_a=1.085e-06, base_v=1.5035, peak_v=1.4204, tmax_s=0.00010006, pulse_mv=83.132, tpeak_ns=59.35, generator_ua=1.085 | powerup_pulse met: 83.132 mV (at least 72) at ff_70c_1v90_passives_high<br>powerup_peak missed: 59.35 ns (at least 42.5, at most 57.5) at ff_70c_1v90_passives_high<br>generator_current met: 1.085035 uA (at least 0.8, at most 1.7) at ff_70c_1v90_passives_high |
| trim | base_v=1.4991..1.5065, peak_v=1.4159..1.4235, tmax_s=1.0603e-06..1.0635e-06, tpeak_code0_ns=57.6, gain_code0_mv_fc=20.782, tpeak_code8_ns=59.4, gain_code8_mv_fc=20.796, tpeak_code15_ns=60.8, gain_code15_mv_fc=20.75, tpeak_step_ns=1.4, gain_spread_pct=0.22285 | trim_order met: 1.4 ns (at least 0.1) at ff_70c_1v90_passives_high<br>trim_gain_spread met: 0.2228504 % (at most 1) at ff_70c_1v90_passives_high |
| sensor | base_v=1.5035, peak_v=1.4155..1.4245, tmax_s=1.0604e-06..1.0636e-06, pulse_2pf_mv=87.993, tpeak_2pf_ns=57.65, pulse_3pf_mv=83.359, pulse_4pf_mv=79.026, tpeak_4pf_ns=60.85, gain_change_pct=5.5591 | sensor_gain_change missed: 5.559088 % (at most 5) at ff_70c_1v90_passives_high |
