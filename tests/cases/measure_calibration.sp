measure test: calibration pulse from a linear ramp on the plate
* ============================================================================
* measure_calibration.sp  --  5 ns plate ramp, 82 mV pulse, known figures
* ============================================================================
* expect charge_delay_ns 2.5 0.001
* expect cal_tpeak_ns 50.0 0.001
* expect cal_ratio_pct 2.5 0.01
* expect cal_peak_shift_ns 0.5 0.001
* expect cal_off_pct 0.2 0.0001

vplate plate 0 pwl(0 0 1u 0 1.005u 0.1 3u 0.1)
vshout shout 0 pwl(0 1.5 1.01u 1.5 1.0525u 1.418 1.15u 1.5 4u 1.5)
rplate plate 0 1meg
rshout shout 0 1meg

.control
set t_signal = 1e-6
set sensor_mv = 80
set sensor_tpeak_ns = 49.5
set off_mv = 0.164
set charge_node = plate
tran 0.05n 2u 0 0.05n
.endc
.include benches/measure/pulse.ctl
.include benches/measure/calibration.ctl
.control
print charge_delay_ns cal_tpeak_ns cal_ratio_pct cal_peak_shift_ns cal_off_pct
.endc
.end
