* ============================================================================
* trim.ctl  --  peaking-time steps and gain spread over the trim code
* ============================================================================
* The deck composes tpeaks (ns) and gains (mV/fC) at codes 0, 8 and 15, in
* that order. A step that is not positive means the code is out of order.

.control
let tpeak_step_ns   = tpeaks[1] - tpeaks[0]
let upper_step      = tpeaks[2] - tpeaks[1]
if upper_step < tpeak_step_ns
  let tpeak_step_ns = upper_step
end
let gain_spread_pct = 100*(vecmax(gains) - vecmin(gains))/mean(gains)
.endc
