measure test: a code out of order gives a negative step
* ============================================================================
* measure_trim_order.sp  --  codes 3 and 4 swapped in time
* ============================================================================
* expect tpeak_step_ns -1.0 0.0001
* expect trim_span_ns 20.0 0.0001
* expect gain_spread_pct 0.0 0.0001

vdummy node 0 1
rdummy node 0 1k

.control
op
compose tpeaks values 60 58.7 57.4 55 56 51 49.9 40
compose gains values 20.0 20.0 20.0 20.0 20.0 20.0 20.0 20.0
.endc
.include benches/measure/trim.ctl
.control
print tpeak_step_ns trim_span_ns gain_spread_pct
.endc
.end
