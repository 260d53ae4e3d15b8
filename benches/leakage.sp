nukar leakage: baseline and gain at 0 and 100 nA
* ============================================================================
* leakage.sp  --  baseline shift and gain change with leakage
* ============================================================================

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  vdd  0  nukar_channel

.control
set num_threads=1
save v(shout)

* no leakage
tran 0.1n 1.4u 0 0.2n
meas tran base0  avg v(shout) from=0.8u to=1u
meas tran peak0  min v(shout) from=1u to=1.3u
let gain0 = (base0 - peak0)*1e3/4

* 100 nA
alterparam ileak = 100n
reset
tran 0.1n 1.4u 0 0.2n
meas tran base1  avg v(shout) from=0.8u to=1u
meas tran peak1  min v(shout) from=1u to=1.3u
let gain1 = (base1 - peak1)*1e3/4

let baseline_shift_mv = abs(base1 - tran1.base0)*1e3
let gain_shift_pct = 100*abs(gain1 - tran1.gain0)/tran1.gain0
print baseline_shift_mv gain_shift_pct
let gain_mv_fc = tran1.gain0
print gain_mv_fc
let gain_mv_fc = gain1
print gain_mv_fc
.endc
.end
