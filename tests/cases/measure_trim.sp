measure test: trim steps and gain spread, smallest step in either place
* ============================================================================
* measure_trim.sp  --  known steps and spreads at codes 0 to 4, 7, 8 and 15
* ============================================================================
* expect tpeak_step_ns 1.0 0.0001
* expect trim_span_ns 19.0 0.0001
* expect gain_spread_pct 2.0 0.0001
* expect tpeak_step_ns 0.5 0.0001
* expect trim_span_ns 19.5 0.0001
* expect gain_spread_pct 1.0 0.0001

vdummy node 0 1
rdummy node 0 1k

.control
op
compose tpeaks values 60 58.8 57.5 56 55 51.2 50.2 41
compose gains values 20.2 20.0 19.9 19.8 20.0 20.0 20.1 20.0
.endc
.include benches/measure/trim.ctl
.control
print tpeak_step_ns trim_span_ns gain_spread_pct
.endc
.control
compose tpeaks values 60 58.7 57.4 56.1 54.9 51 50.5 40.5
compose gains values 20.1 19.9 20.0 20.0 20.0 20.0 20.0 20.0
.endc
.include benches/measure/trim.ctl
.control
print tpeak_step_ns trim_span_ns gain_spread_pct
.endc
.end
