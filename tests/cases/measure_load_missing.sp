measure test: no 1 pF load among the runs
* ============================================================================
* measure_load_missing.sp  --  no reference load must fail
* ============================================================================
* expect error

vx x 0 0

.control
op
compose load_pf    values 0.5 2
compose load_mv    values 88 76
compose load_tpeak values 46 55.5
.endc
.include benches/measure/load.ctl
.control
print load_tpeak_shift_ns load_gain_change_pct
.endc
.end
