* ============================================================================
* channel.sp  --  whole channel, ENC on transistors and impulse response
* ============================================================================
* The impulse is 4 fC in 0.5 ns with 0.1 ns edges, so its centroid lies
* 0.3 ns after tsig.

.include benches/nukar_testbench.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice
.param ileak = 100n
.param signal_ac = 1

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

.include benches/measure/enc.ctl
.control
let channel_gain_mv = $gain_mv
print enc_e channel_gain_mv > channel_enc.txt

* impulse response
alterparam signal_width = 0.5n
alterparam signal_edge = 0.1n
reset
save v(shout)
tran 0.1n 3u 0 0.5n
wrdata channel_impulse.txt v(shout)
.endc
