measure test: no gains composed, so the measurement must fail
* ============================================================================
* measure_trim_missing.sp  --  missing gain values
* ============================================================================
* expect error

vdummy node 0 1
rdummy node 0 1k

.control
op
compose tpeaks values 60 58.7 57.4 56.1 54.9 51 49.9 40
.endc
.include benches/measure/trim.ctl
.control
print tpeak_step_ns trim_span_ns gain_spread_pct
.endc
.end
