nukar undershoot: excursion past the baseline after 20 fC
* ============================================================================
* undershoot.sp  --  undershoot within 3 us of a 20 fC peak
* ============================================================================

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice
.param qsig = 20f

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

.control
set num_threads=1
set t_signal = 1e-6
save v(shout)
tran 0.1n 4.2u 0 0.5n
.endc
.include benches/measure/pulse.ctl
.include benches/measure/undershoot.ctl
.control
print undershoot_pct
.endc
.end
