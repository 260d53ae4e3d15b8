measure test: trim steps and gain spread, smaller step in either place
* ============================================================================
* measure_trim.sp  --  known steps and spreads at codes 0, 8 and 15
* ============================================================================
* expect tpeak_step_ns 4.0 0.0001
* expect gain_spread_pct 2.0 0.0001
* expect tpeak_step_ns 3.0 0.0001
* expect gain_spread_pct 1.0 0.0001

vdummy node 0 1
rdummy node 0 1k

.control
op
compose tpeaks values 45 49 55
compose gains values 20.2 19.8 20.0
.endc
.include benches/measure/trim.ctl
.control
print tpeak_step_ns gain_spread_pct
compose tpeaks values 44 50 53
compose gains values 20.1 19.9 20.0
.endc
.include benches/measure/trim.ctl
.control
print tpeak_step_ns gain_spread_pct
.endc
.end
