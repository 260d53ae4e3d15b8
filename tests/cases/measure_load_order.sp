measure test: load shifts, peaking time moving most down and gain most up
* ============================================================================
* measure_load_order.sp  --  the other order, 1 pF not in the middle
* ============================================================================
* expect load_tpeak_shift_ns -6.0 0.001
* expect load_gain_change_pct 12.5 0.001

vx x 0 0

.control
op
compose load_pf    values 2 1 0.5
compose load_mv    values 78 80 90
compose load_tpeak values 53 50 44
.endc
.include benches/measure/load.ctl
.control
print load_tpeak_shift_ns load_gain_change_pct
.endc
.end
