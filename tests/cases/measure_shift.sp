measure test: baseline and gain shift with leakage, both directions
* ============================================================================
* measure_shift.sp  --  120 mV and 5 % whichever way the leakage moves them
* ============================================================================
* expect baseline_shift_mv 120.0 0.001
* expect gain_shift_pct 5.0 0.0001
* expect baseline_shift_mv 120.0 0.001
* expect gain_shift_pct 5.0 0.0001

vdummy node 0 1
rdummy node 0 1k

.control
op
set base_zero = 1.50
set gain_zero = 20.0
set base_leak = 1.38
set gain_leak = 19.0
.endc
.include benches/measure/shift.ctl
.control
print baseline_shift_mv gain_shift_pct
set base_leak = 1.62
set gain_leak = 21.0
.endc
.include benches/measure/shift.ctl
.control
print baseline_shift_mv gain_shift_pct
.endc
.end
