measure test: no step on the plate, so the measurement must fail
* ============================================================================
* measure_calibration_missing.sp  --  plate at rest through the run
* ============================================================================
* expect error

vplate plate 0 0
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
print cal_ratio_pct cal_peak_shift_ns cal_off_pct
.endc
.end
