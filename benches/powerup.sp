nukar powerup: supply ramped from 0 V, 4 fC 100 us later
* ============================================================================
* powerup.sp  --  start-up of the bias generator and C1's common node
* ============================================================================
* Every node starts at 0 V (uic), so no operating point hides a slow node.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel
.param ramp_start = 0
.param tsig = 100u

* timestep grid over the pulse
* The 5 ns step limit that keeps the 100 us run short would blur the peak, so
* an unloaded clock adds a breakpoint every 0.25 ns from 100 us on.
vgrid  grid  0  pulse(0 1 100u 0.1n 0.1n 0.15n 0.5n)
rgrid  grid  0  1meg

.control
set num_threads=1
set t_signal = 100e-6
save v(shout) @m.xchannel.xbias.xg1.msky130_fd_pr__nfet_01v8[id]
tran 1n 100.4u 0 5n uic
meas tran generator_a avg @m.xchannel.xbias.xg1.msky130_fd_pr__nfet_01v8[id] from=90u to=99u
let generator_ua = generator_a*1e6
.endc
.include benches/measure/pulse.ctl
.control
print pulse_mv tpeak_ns generator_ua
.endc
.end
