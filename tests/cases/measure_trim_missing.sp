measure test: no gains composed, so the measurement must fail
* ============================================================================
* measure_trim_missing.sp  --  missing gain values
* ============================================================================
* expect error

vdummy node 0 1
rdummy node 0 1k

.control
op
compose tpeaks values 45 50 55
.endc
.include benches/measure/trim.ctl
.control
print tpeak_step_ns gain_spread_pct
.endc
.end
