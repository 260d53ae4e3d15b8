nukar calibration: injected 4 fC against the sensor's, coupling when disabled
* ============================================================================
* calibration.sp  --  calibration pulse and disabled coupling
* ============================================================================
* cal_en changes only while cal_in rests. cal_in starts 100 mV below vdd, as
* after its slow fall, and its 5 ns edge back to vdd gives a 5 ns injected
* current, as wide as the sensor pulse at half height.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice
.param cal_step = 0.1  tcal = 1u  cal_rise = 5n

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

* ----------------------------------------------------------------------------
* Disabled: 100 mV on cal_in with cal_en low
* ----------------------------------------------------------------------------
.control
set num_threads=1
set t_signal = 1e-6
save v(shout) v(xchannel.xcal.plate)
alterparam cal_on = 0
alterparam qsig = 0
reset
tran 0.1n 4.1u 0 0.5n
set excursion_start = 1e-6
set excursion_end = 4e-6
.endc
.include benches/measure/excursion.ctl
.control
let off_mv = excursion_mv
print off_mv
set off_mv = $&excursion_mv
.endc

* ----------------------------------------------------------------------------
* Sensor: 4 fC from the sensor source, cal_en high and cal_in at rest
* ----------------------------------------------------------------------------
.control
alterparam cal_on = 1
alterparam cal_step = 0
alterparam qsig = 4f
reset
tran 0.05n 1.3u 0 0.1n
.endc
.include benches/measure/pulse.ctl
.control
let sensor_mv = pulse_mv
let sensor_tpeak_ns = tpeak_ns
print sensor_mv sensor_tpeak_ns
set sensor_mv = $&pulse_mv
set sensor_tpeak_ns = $&tpeak_ns
.endc

* ----------------------------------------------------------------------------
* Calibration: 100 mV on cal_in, cal_en high, no sensor pulse
* ----------------------------------------------------------------------------
.control
alterparam cal_step = 0.1
alterparam qsig = 0
reset
tran 0.05n 1.3u 0 0.1n
set charge_node = xchannel.xcal.plate
.endc
.include benches/measure/pulse.ctl
.include benches/measure/calibration.ctl
.control
print cal_mv cal_tpeak_ns charge_delay_ns
print cal_ratio_pct cal_peak_shift_ns cal_off_pct
.endc

.end
