* ============================================================================
* pulse.ctl  --  height and peak time of a falling pulse
* ============================================================================
* The deck sets t_signal, the start of the 5 ns charge pulse, whose centroid
* lies 2.75 ns later. The pulse is read on shout unless the deck sets
* pulse_node (hold, the pipeline cell's capacitor, for the stored sample).

.control
if $?pulse_node
else
  set pulse_node = shout
end
let pulse_start = $t_signal
let pulse_base  = pulse_start - 100e-9
let pulse_end   = pulse_start + 300e-9
meas tran base_v  avg    v($pulse_node) from=pulse_base  to=pulse_start
meas tran peak_v  min    v($pulse_node) from=pulse_start to=pulse_end
meas tran tmax_s  min_at v($pulse_node) from=pulse_start to=pulse_end
let pulse_mv = (base_v - peak_v)*1e3
let tpeak_ns = (tmax_s - pulse_start - 2.75e-9)*1e9
.endc
