measure test: falling pulse with a known height and peak time
* ============================================================================
* measure_pulse.sp  --  80 mV falling triangle peaking 50 ns after the centroid
* ============================================================================
* expect pulse_mv 80.0 0.05
* expect tpeak_ns 50.0 0.1

vshout shout 0 pwl(0 1.5 1.01u 1.5 1.05275u 1.42 1.15u 1.5 4u 1.5)
rload  shout 0 1meg

.control
set t_signal = 1e-6
tran 0.05n 2u 0 0.05n
.endc
.include benches/measure/pulse.ctl
.control
print pulse_mv tpeak_ns
.endc
.end
