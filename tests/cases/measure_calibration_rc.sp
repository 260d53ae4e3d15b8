measure test: plate ramp delayed by a 1 ns RC
* ============================================================================
* measure_calibration_rc.sp  --  the switch's delay moves the charge centroid
* ============================================================================
* A 5 ns ramp through 1 kOhm into 1 pF puts the centroid 2.5 + 1 ns after the
* start, so a pulse peaking 53.5 ns after the start peaks 50 ns after it.
* expect charge_delay_ns 3.5 0.002
* expect cal_tpeak_ns 50.0 0.002
* expect cal_ratio_pct -5.0 0.01
* expect cal_peak_shift_ns -1.0 0.002
* expect cal_off_pct 1.0 0.0001

vramp  ramp  0 pwl(0 0 1u 0 1.005u 0.1 3u 0.1)
rramp  ramp  plate 1k
cplate plate 0 1p
vshout shout 0 pwl(0 1.5 1.01u 1.5 1.0535u 1.424 1.15u 1.5 4u 1.5)
rshout shout 0 1meg

.control
set t_signal = 1e-6
set sensor_mv = 80
set sensor_tpeak_ns = 51
set off_mv = 0.76
set charge_node = plate
tran 0.01n 1.5u 0 0.01n
.endc
.include benches/measure/pulse.ctl
.include benches/measure/calibration.ctl
.control
print charge_delay_ns cal_tpeak_ns cal_ratio_pct cal_peak_shift_ns cal_off_pct
.endc
.end
