measure test: no shout node, so the measurement must fail
* ============================================================================
* measure_pulse_missing.sp  --  missing input waveform
* ============================================================================
* expect error

vout  out 0 pwl(0 1.5 1.01u 1.5 1.05275u 1.42 1.15u 1.5 4u 1.5)
rload out 0 1meg

.control
set t_signal = 1e-6
tran 0.05n 2u 0 0.05n
.endc
.include benches/measure/pulse.ctl
.control
print pulse_mv
.endc
.end
