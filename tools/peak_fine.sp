nukar peak_fine: peaking time at trim code 8, read between samples
* ============================================================================
* peak_fine.sp  --  peak bench with the peak time interpolated
* ============================================================================
* A parabola through the three samples around the minimum, on a 50 ps grid,
* gives the peak time to a few ps, for differences smaller than the peak
* bench's 0.1 ns.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

.control
set num_threads=1
save v(shout)
tran 0.05n 1.3u 0 0.1n
meas tran tmax_s min_at v(shout) from=1u to=1.3u
set sample_time = $&tmax_s
linearize v(shout)
let grid = 0.05e-9
let index = floor($sample_time/grid + 0.5)
let before = v(shout)[index - 1]
let at = v(shout)[index]
let after = v(shout)[index + 1]
let offset = 0.5*grid*(before - after)/(before - 2*at + after)
let tpeak_fine_ns = (time[index] + offset - 1e-6 - 2.75e-9)*1e9
print tpeak_fine_ns
.endc
.end
