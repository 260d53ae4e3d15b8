* ============================================================================
* undershoot.ctl  --  excursion past the baseline after the peak
* ============================================================================
* Runs after pulse.ctl. The pulse falls, so its undershoot lies above the
* baseline, and an excursion that never crosses the baseline counts as 0.

.control
let tail_end = tmax_s + 3e-6
meas tran over_v  max v(shout) from=tmax_s to=tail_end
let excursion = over_v - base_v
if excursion < 0
  let excursion = 0
end
let undershoot_pct = 100*excursion/(base_v - peak_v)
.endc
