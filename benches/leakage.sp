nukar leakage: baseline and gain at 0 and 100 nA
* ============================================================================
* leakage.sp  --  baseline shift and gain change with leakage
* ============================================================================

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

* no leakage
.control
set num_threads=1
set t_signal = 1e-6
save v(shout)
tran 0.1n 1.4u 0 0.2n
.endc
.include benches/measure/pulse.ctl
.control
let gain_mv_fc = pulse_mv/4
print gain_mv_fc
set base_zero = $&base_v
set gain_zero = $&gain_mv_fc
.endc

* 100 nA
.control
alterparam ileak = 100n
reset
tran 0.1n 1.4u 0 0.2n
.endc
.include benches/measure/pulse.ctl
.control
let gain_mv_fc = pulse_mv/4
print gain_mv_fc
set base_leak = $&base_v
set gain_leak = $&gain_mv_fc
.endc
.include benches/measure/shift.ctl
.control
print baseline_shift_mv gain_shift_pct
.endc
.end
