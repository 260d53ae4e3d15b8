* ============================================================================
* calibration.ctl  --  calibration pulse against the sensor's pulse
* ============================================================================
* Runs after pulse.ctl on the calibration run, with t_signal at the start of
* the step on cal_in. The deck sets charge_node to the injection plate, and
* sensor_mv, sensor_tpeak_ns and off_mv from the sensor run and from the run
* with cal_en low. The plate must settle within 50 ns of the step's start.
*
* The injected charge is Cinj times the plate's step, so the charge's
* centroid is the centroid of that step, delays of the switch included.

.control
let charge_start = $t_signal
let charge_end   = charge_start + 50e-9
meas tran charge_rest  find  v($charge_node) at=charge_start
meas tran charge_final find  v($charge_node) at=charge_end
meas tran charge_area  integ v($charge_node) from=charge_start to=charge_end
let charge_step = charge_final - charge_rest
if abs(charge_step) < 1e-3
  echo "Error: calibration.ctl finds no step on $charge_node"
else
  let charge_centroid   = charge_end - (charge_area - charge_rest*(charge_end - charge_start))/charge_step
  let charge_delay_ns   = (charge_centroid - charge_start)*1e9
  let cal_mv            = pulse_mv
  let cal_tpeak_ns      = (tmax_s - charge_centroid)*1e9
  let cal_ratio_pct     = 100*(cal_mv/$sensor_mv - 1)
  let cal_peak_shift_ns = cal_tpeak_ns - $sensor_tpeak_ns
  let cal_off_pct       = 100*$off_mv/cal_mv
end
.endc
