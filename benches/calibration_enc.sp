nukar calibration_enc: ENC with nukar_cal attached and disabled, and without it
* ============================================================================
* calibration_enc.sp  --  ENC cost of the calibration cell
* ============================================================================

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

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
* ENC at 100 nA, cal_en low, with and without nukar_cal
* ----------------------------------------------------------------------------
.param ileak = 100n
.param signal_ac = 1

.control
set num_threads=1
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
