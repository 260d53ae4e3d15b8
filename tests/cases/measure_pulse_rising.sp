measure test: a rising pulse gives no falling height
* ============================================================================
* measure_pulse_rising.sp  --  swapped edge, the height must read zero
* ============================================================================
* expect pulse_mv 0.0 0.05

vshout shout 0 pwl(0 1.5 1.01u 1.5 1.05275u 1.58 1.15u 1.5 4u 1.5)
rload  shout 0 1meg

.control
set t_signal = 1e-6
tran 0.05n 2u 0 0.05n
.endc
.include benches/measure/pulse.ctl
.control
print pulse_mv
.endc
.end
