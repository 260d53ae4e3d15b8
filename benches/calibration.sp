nukar calibration: injected 4 fC against the sensor's, coupling when disabled, ENC cost
* ============================================================================
* calibration.sp  --  calibration pulse, disabled coupling and ENC cost
* ============================================================================
* cal_en changes only while cal_in rests. cal_in starts 100 mV below vdd, as
* after its slow fall, and its 5 ns edge back to vdd gives a 5 ns injected
* current, as wide as the sensor pulse at half height.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice
.param cal_step = 0.1  tcal = 1u  cal_rise = 5n

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

* ----------------------------------------------------------------------------
* Bare channel for the ENC reference
* ----------------------------------------------------------------------------
* The channel's blocks without nukar_cal, on their own nodes with their own
* sensor, load and reference. ngspice cannot take xcal out of a loaded
* circuit, and a second circuit loaded from the control block would miss the
* corner's models and the extracted core that the run supplies.
xbare_bias    iref_bare  vdd  0  vbn_bare  vbs_bare  vbnc_bare  vbp_bare  vref_bare     nukar_bias
xbare_front   in_bare  out_bare  out_bare  sum_bare  vref_bare  vdd  0  vbn_bare  vbs_bare
+             vbnc_bare  vbp_bare                                                     nukar_front
xbare_shaper  in_bare  sum_bare  shout_bare  trim3  trim2  trim1  trim0  vdd  0  vbn_bare  nukar_shaper

iref_bare     vdd  iref_bare  pwl(0 {2.5u*ramp_share} 10u 2.5u)
rrefout_bare  vdd  iref_bare  100meg

csensor_bare  in_bare  0    {max(sensor_cap*(1-sensor_return), 1e-18)}
creturn_bare  in_bare  vdd  {max(sensor_cap*sensor_return, 1e-18)}
ileak_bare    0  in_bare  {ileak}
isignal_bare  0  in_bare  pwl(0 0 {tsig} 0 {tsig+signal_edge} {qsig/signal_width}
+                    {tsig+signal_width} {qsig/signal_width} {tsig+signal_width+signal_edge} 0)
+                ac {signal_ac}
rshot_bare    shot_bare  0  {rshot}  temp=27
vshot_bare    shot_bare  0  0
fshot_bare    0  in_bare  vshot_bare  1

xswn_bare   shout_bare  vdd  hold_bare  0    sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.15  nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16
xswp_bare   shout_bare  0    hold_bare  vdd  sky130_fd_pr__pfet_01v8_lvt  w=20  l=0.35  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
xhold_bare  hold_bare   0    sky130_fd_pr__cap_mim_m3_1  w=22.2  l=22.2

* ----------------------------------------------------------------------------
* Disabled: 100 mV on cal_in with cal_en low
* ----------------------------------------------------------------------------
.control
set num_threads=1
set t_signal = 1e-6
save v(shout) v(xchannel.xcal.plate)
alterparam cal_on = 0
alterparam qsig = 0
reset
tran 0.1n 4.1u 0 0.5n
set excursion_start = 1e-6
set excursion_end = 4e-6
.endc
.include benches/measure/excursion.ctl
.control
let off_mv = excursion_mv
print off_mv
set off_mv = $&excursion_mv
.endc

* ----------------------------------------------------------------------------
* Sensor: 4 fC from the sensor source, cal_en high and cal_in at rest
* ----------------------------------------------------------------------------
.control
alterparam cal_on = 1
alterparam cal_step = 0
alterparam qsig = 4f
reset
tran 0.05n 1.3u 0 0.1n
.endc
.include benches/measure/pulse.ctl
.control
let sensor_mv = pulse_mv
let sensor_tpeak_ns = tpeak_ns
print sensor_mv sensor_tpeak_ns
set sensor_mv = $&pulse_mv
set sensor_tpeak_ns = $&tpeak_ns
.endc

* ----------------------------------------------------------------------------
* Calibration: 100 mV on cal_in, cal_en high, no sensor pulse
* ----------------------------------------------------------------------------
.control
alterparam cal_step = 0.1
alterparam qsig = 0
reset
tran 0.05n 1.3u 0 0.1n
set charge_node = xchannel.xcal.plate
.endc
.include benches/measure/pulse.ctl
.include benches/measure/calibration.ctl
.control
print cal_mv cal_tpeak_ns charge_delay_ns
print cal_ratio_pct cal_peak_shift_ns cal_off_pct
.endc

* ----------------------------------------------------------------------------
* ENC at 100 nA, cal_en low, with and without nukar_cal
* ----------------------------------------------------------------------------
.control
alterparam cal_on = 0
alterparam cal_step = 0
alterparam qsig = 4f
alterparam ileak = 100n
alterparam signal_ac = 1
reset
.endc
.include benches/measure/enc.ctl
.control
set enc_cal = $&enc_e
set enc_node = shout_bare
set enc_source = isignal_bare
.endc
.include benches/measure/enc.ctl
.control
let enc_cal_e = $enc_cal
let enc_bare_e = enc_e
let enc_cal_rise_pct = 100*(enc_cal_e/enc_bare_e - 1)
print enc_cal_e enc_bare_e enc_cal_rise_pct
.endc
.end
