measure test: neighbour's output at the struck channel's peak, both signs
* ============================================================================
* measure_crosstalk.sp  --  known neighbour moves against a 400 mV pulse
* ============================================================================
* The struck pulse falls 400 mV to its peak at 1.05 us. The neighbour first
* rises 3 mV and then peaks at 20 mV below its baseline after the struck
* peak, so the sample at the peak and the largest move differ. The second
* run swaps the neighbour's sign.
* expect crosstalk_pct 0.75 0.001
* expect crosstalk_peak_pct 5.0 0.001
* expect neighbour_mv 3.0 0.001
* expect crosstalk_pct 0.75 0.001
* expect crosstalk_peak_pct 5.0 0.001
* expect neighbour_mv -3.0 0.001

.param sign = 1
vshout  shout  0 pwl(0 1.5 1.01u 1.5 1.05u 1.1 1.2u 1.5 4u 1.5)
vshout2 shout2 0 pwl(0 1.2 1.01u 1.2 1.05u {1.2+sign*0.003} 1.1u {1.2-sign*0.02} 1.3u 1.2 4u 1.2)
rload   shout  0 1meg
rload2  shout2 0 1meg

.control
set t_signal = 1e-6
tran 0.05n 2u 0 0.05n
.endc
.include benches/measure/crosstalk.ctl
.control
print crosstalk_pct crosstalk_peak_pct neighbour_mv
alterparam sign = -1
reset
tran 0.05n 2u 0 0.05n
.endc
.include benches/measure/crosstalk.ctl
.control
print crosstalk_pct crosstalk_peak_pct neighbour_mv
.endc
.end
