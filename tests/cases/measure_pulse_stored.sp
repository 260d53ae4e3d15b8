measure test: pulse read on the pipeline cell's capacitor
* ============================================================================
* measure_pulse_stored.sp  --  hold differs from shout in height and time
* ============================================================================
* expect pulse_mv 60.0 0.05
* expect tpeak_ns 55.0 0.1

vshout shout 0 pwl(0 1.5 1.01u 1.5 1.05275u 1.42 1.15u 1.5 4u 1.5)
vhold  hold  0 pwl(0 1.4 1.01u 1.4 1.05775u 1.34 1.15u 1.4 4u 1.4)
rload  shout 0 1meg
rhold  hold  0 1meg

.control
set t_signal = 1e-6
set pulse_node = hold
tran 0.05n 2u 0 0.05n
.endc
.include benches/measure/pulse.ctl
.control
print pulse_mv tpeak_ns
.endc
.end
