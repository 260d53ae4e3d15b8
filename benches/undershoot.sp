nukar undershoot: excursion past the baseline after 20 fC
* ============================================================================
* undershoot.sp  --  undershoot within 3 us of a 20 fC peak
* ============================================================================

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  vdd  0  nukar_channel
.param qsig = 20f

.control
set num_threads=1
save v(shout)
tran 0.1n 4.2u 0 0.5n

meas tran base_v  avg    v(shout) from=0.8u to=1u
meas tran peak_v  min    v(shout) from=1u to=1.3u
meas tran tmax_s  min_at v(shout) from=1u to=1.3u
let tend = tmax_s + 3u
meas tran over_v  max    v(shout) from=tmax_s to=tend

* falling pulse, so the undershoot lies above the baseline
let excursion = over_v - base_v
if excursion < 0
  let excursion = 0
end
let undershoot_pct = 100*excursion/(base_v - peak_v)
print undershoot_pct
.endc
.end
