nukar crosstalk: 20 fC into one strip, the neighbour's output at the struck peak
* ============================================================================
* crosstalk.sp  --  two channels on neighbouring strips
* ============================================================================
* Each strip has 2 pF to ground and 1 pF to its neighbour, so both inputs see
* the 3 pF of the other benches. The neighbour has its own bench reference
* and pipeline cell, the same as the struck channel's.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice
.param qsig = 20f
.param sensor_cap = 2p

xchannel   in   shout   iref   trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel
xneighbour in2  shout2  iref2  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

* neighbouring strip
cstrip     in   in2  1p
csensor2   in2  0    {sensor_cap}
iref2      vdd  iref2  pwl(0 {2.5u*ramp_share} 10u 2.5u)
rrefout2   vdd  iref2  100meg

* neighbour's pipeline cell, as in the testbench
xswn2   shout2  vdd  hold2  0    sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.15  nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16
xswp2   shout2  0    hold2  vdd  sky130_fd_pr__pfet_01v8_lvt  w=20  l=0.35  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74
xhold2  hold2   0    sky130_fd_pr__cap_mim_m3_1  w={22.2*sqrt(hold_scale)}  l={22.2*sqrt(hold_scale)}

.control
set num_threads=1
set t_signal = 1e-6
save v(shout) v(shout2)
tran 0.1n 1.8u 0 0.2n
.endc
.include benches/measure/crosstalk.ctl
.control
print crosstalk_pct crosstalk_peak_pct struck_mv neighbour_mv
.endc
.end
