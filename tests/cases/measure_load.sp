measure test: load shifts, peaking time moving most up and gain most down
* ============================================================================
* measure_load.sp  --  largest moves against 1 pF, known answers
* ============================================================================
* expect load_tpeak_shift_ns 5.5 0.001
* expect load_gain_change_pct -9.5238 0.001

vx x 0 0

.control
op
compose load_pf    values 0.5 0.75 1 1.5 2
compose load_mv    values 88 86 84 80 76
compose load_tpeak values 46 48 50 53 55.5
.endc
.include benches/measure/load.ctl
.control
print load_tpeak_shift_ns load_gain_change_pct
.endc
.end
