measure test: no neighbour waveform, so the measurement must fail
* ============================================================================
* measure_crosstalk_missing.sp  --  missing input waveform
* ============================================================================
* expect error

vshout  shout  0 pwl(0 1.5 1.01u 1.5 1.05u 1.1 1.2u 1.5 4u 1.5)
rload   shout  0 1meg

.control
set t_signal = 1e-6
tran 0.05n 2u 0 0.05n
.endc
.include benches/measure/crosstalk.ctl
.control
print crosstalk_pct
.endc
.end
