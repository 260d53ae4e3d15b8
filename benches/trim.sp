nukar trim: peaking time and 4 fC gain over the trim code
* ============================================================================
* trim.sp  --  trim steps in order, gain held over the code
* ============================================================================

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

.control
set num_threads=1
set t_signal = 1e-6
save v(shout)
.endc

* code 0
.control
alterparam code3 = 0
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 0
reset
tran 0.05n 1.3u 0 0.1n
.endc
.include benches/measure/pulse.ctl
.control
let tpeak_code0_ns = tpeak_ns
let gain_code0_mv_fc = pulse_mv/4
print tpeak_code0_ns gain_code0_mv_fc
set tpeak_code0 = $&tpeak_ns
set gain_code0 = $&gain_code0_mv_fc
.endc

* code 1
.control
alterparam code3 = 0
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 1
reset
tran 0.05n 1.3u 0 0.1n
.endc
.include benches/measure/pulse.ctl
.control
let tpeak_code1_ns = tpeak_ns
let gain_code1_mv_fc = pulse_mv/4
print tpeak_code1_ns gain_code1_mv_fc
set tpeak_code1 = $&tpeak_ns
set gain_code1 = $&gain_code1_mv_fc
.endc

* code 2
.control
alterparam code3 = 0
alterparam code2 = 0
alterparam code1 = 1
alterparam code0 = 0
reset
tran 0.05n 1.3u 0 0.1n
.endc
.include benches/measure/pulse.ctl
.control
let tpeak_code2_ns = tpeak_ns
let gain_code2_mv_fc = pulse_mv/4
print tpeak_code2_ns gain_code2_mv_fc
set tpeak_code2 = $&tpeak_ns
set gain_code2 = $&gain_code2_mv_fc
.endc

* code 3
.control
alterparam code3 = 0
alterparam code2 = 0
alterparam code1 = 1
alterparam code0 = 1
reset
tran 0.05n 1.3u 0 0.1n
.endc
.include benches/measure/pulse.ctl
.control
let tpeak_code3_ns = tpeak_ns
let gain_code3_mv_fc = pulse_mv/4
print tpeak_code3_ns gain_code3_mv_fc
set tpeak_code3 = $&tpeak_ns
set gain_code3 = $&gain_code3_mv_fc
.endc

* code 4
.control
alterparam code3 = 0
alterparam code2 = 1
alterparam code1 = 0
alterparam code0 = 0
reset
tran 0.05n 1.3u 0 0.1n
.endc
.include benches/measure/pulse.ctl
.control
let tpeak_code4_ns = tpeak_ns
let gain_code4_mv_fc = pulse_mv/4
print tpeak_code4_ns gain_code4_mv_fc
set tpeak_code4 = $&tpeak_ns
set gain_code4 = $&gain_code4_mv_fc
.endc

* code 7
.control
alterparam code3 = 0
alterparam code2 = 1
alterparam code1 = 1
alterparam code0 = 1
reset
tran 0.05n 1.3u 0 0.1n
.endc
.include benches/measure/pulse.ctl
.control
let tpeak_code7_ns = tpeak_ns
let gain_code7_mv_fc = pulse_mv/4
print tpeak_code7_ns gain_code7_mv_fc
set tpeak_code7 = $&tpeak_ns
set gain_code7 = $&gain_code7_mv_fc
.endc

* code 8
.control
alterparam code3 = 1
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 0
reset
tran 0.05n 1.3u 0 0.1n
.endc
.include benches/measure/pulse.ctl
.control
let tpeak_code8_ns = tpeak_ns
let gain_code8_mv_fc = pulse_mv/4
print tpeak_code8_ns gain_code8_mv_fc
set tpeak_code8 = $&tpeak_ns
set gain_code8 = $&gain_code8_mv_fc
.endc

* code 15
.control
alterparam code3 = 1
alterparam code2 = 1
alterparam code1 = 1
alterparam code0 = 1
reset
tran 0.05n 1.3u 0 0.1n
.endc
.include benches/measure/pulse.ctl
.control
let tpeak_code15_ns = tpeak_ns
let gain_code15_mv_fc = pulse_mv/4
print tpeak_code15_ns gain_code15_mv_fc
set tpeak_code15 = $&tpeak_ns
set gain_code15 = $&gain_code15_mv_fc
.endc

* steps and spread
.control
compose tpeaks values $tpeak_code0 $tpeak_code1 $tpeak_code2 $tpeak_code3 $tpeak_code4 $tpeak_code7 $tpeak_code8 $tpeak_code15
compose gains values $gain_code0 $gain_code1 $gain_code2 $gain_code3 $gain_code4 $gain_code7 $gain_code8 $gain_code15
.endc
.include benches/measure/trim.ctl
.control
print tpeak_step_ns trim_span_ns gain_spread_pct
.endc
.end
