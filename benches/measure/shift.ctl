* ============================================================================
* shift.ctl  --  baseline and gain moved by leakage
* ============================================================================
* The deck sets base_zero, gain_zero, base_leak and gain_leak, in V and
* mV/fC, from the runs at 0 and 100 nA.

.control
let baseline_shift_mv = abs($base_leak - $base_zero)*1e3
let gain_shift_pct    = 100*abs($gain_leak - $gain_zero)/$gain_zero
.endc
