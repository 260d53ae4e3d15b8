* ============================================================================
* crosstalk.ctl  --  neighbour's output at the struck channel's peak
* ============================================================================
* The deck sets t_signal and saves v(shout), the struck channel, and
* v(shout2), its neighbour. crosstalk_pct is the neighbour's move from its
* baseline at the time of the struck channel's peak, which is what a pipeline
* that samples at the peak stores, over the struck pulse's height.
* crosstalk_peak_pct is the neighbour's largest move either way.

.control
let window_start = $t_signal
let window_base  = window_start - 100e-9
let window_end   = window_start + 600e-9
meas tran struck_base_v   avg    v(shout)  from=window_base  to=window_start
meas tran struck_peak_v   min    v(shout)  from=window_start to=window_end
meas tran struck_tmax_s   min_at v(shout)  from=window_start to=window_end
meas tran neighbour_base_v avg   v(shout2) from=window_base  to=window_start
meas tran neighbour_high_v max   v(shout2) from=window_start to=window_end
meas tran neighbour_low_v  min   v(shout2) from=window_start to=window_end
meas tran neighbour_at_v  find   v(shout2) at=struck_tmax_s
let struck_mv    = (struck_base_v - struck_peak_v)*1e3
let neighbour_mv = (neighbour_at_v - neighbour_base_v)*1e3
let crosstalk_pct = 100*abs(neighbour_at_v - neighbour_base_v)/(struck_base_v - struck_peak_v)
let crosstalk_peak_pct = 100*max(neighbour_high_v - neighbour_base_v, neighbour_base_v - neighbour_low_v)/(struck_base_v - struck_peak_v)
.endc
