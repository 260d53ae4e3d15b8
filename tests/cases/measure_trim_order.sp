measure test: a code out of order gives a negative step
* ============================================================================
* measure_trim_order.sp  --  codes 8 and 15 swapped in time
* ============================================================================
* expect tpeak_step_ns -2.0 0.0001
* expect gain_spread_pct 0.0 0.0001

vdummy node 0 1
rdummy node 0 1k

.control
op
compose tpeaks values 46 52 50
compose gains values 20.0 20.0 20.0
.endc
.include benches/measure/trim.ctl
.control
print tpeak_step_ns gain_spread_pct
.endc
.end
