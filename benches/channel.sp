nukar channel: 4 fC pulse height at trim code 8
* ============================================================================
* channel.sp  --  output pulse height for 4 fC
* ============================================================================

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  vdd  0  nukar_channel

.control
set num_threads=1
save v(shout) v(in)
tran 0.1n 1.6u 0 0.2n

* baseline just before the pulse, falling peak after it
meas tran base_v  avg v(shout) from=0.9u to=1u
meas tran peak_v  min v(shout) from=1u to=1.3u
meas tran tmax_s  min_at v(shout) from=1u to=1.3u
let pulse_mv = (base_v - peak_v)*1000
let tpeak_ns = (tmax_s - 1.00275u)*1e9
print pulse_mv tpeak_ns
.endc
.end
