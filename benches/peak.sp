nukar peak: peaking time for 4 fC at trim code 8
* ============================================================================
* peak.sp  --  output peak less the input charge's centroid
* ============================================================================

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

.control
set num_threads=1
set t_signal = 1e-6
save v(shout) v(hold)
tran 0.05n 1.3u 0 0.1n
set pulse_node = hold
.endc
.include benches/measure/pulse.ctl
.control
let tpeak_stored_ns = tpeak_ns
set pulse_node = shout
.endc
.include benches/measure/pulse.ctl
.control
print tpeak_ns tpeak_stored_ns
.endc
.end
