nukar channel: 4 fC pulse height at trim code 8
* ============================================================================
* channel.sp  --  output pulse height for 4 fC
* ============================================================================
* The stored figures are read on the pipeline cell's capacitor, the sample
* that the pipeline keeps.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

.control
set num_threads=1
set t_signal = 1e-6
save v(shout) v(hold)
tran 0.1n 1.6u 0 0.2n
set pulse_node = hold
.endc
.include benches/measure/pulse.ctl
.control
let pulse_stored_mv = pulse_mv
let tpeak_stored_ns = tpeak_ns
set pulse_node = shout
.endc
.include benches/measure/pulse.ctl
.control
print pulse_mv tpeak_ns pulse_stored_mv tpeak_stored_ns
.endc
.end
