* ============================================================================
* trim.ctl  --  peaking-time steps and gain spread over the trim code
* ============================================================================
* The deck composes tpeaks (ns) and gains (mV/fC) at codes 0, 1, 2, 3, 4, 7,
* 8 and 15, in that order. The peaking time falls as the code rises, so a
* step is the earlier code's peaking time less the later one's. The steps
* taken are those from 0 to 4, where the carries into bits 1 and 2 fall, and
* from 7 to 8, the carry into bit 3. A step that is not positive means the
* code is out of order.

.control
let tpeak_step_ns = tpeaks[0] - tpeaks[1]
let trim_index = 1
while trim_index < 4
  let trim_step = tpeaks[trim_index] - tpeaks[trim_index + 1]
  if trim_step < tpeak_step_ns
    let tpeak_step_ns = trim_step
  end
  let trim_index = trim_index + 1
end
let trim_step = tpeaks[5] - tpeaks[6]
if trim_step < tpeak_step_ns
  let tpeak_step_ns = trim_step
end
let trim_span_ns    = tpeaks[0] - tpeaks[7]
let gain_spread_pct = 100*(vecmax(gains) - vecmin(gains))/mean(gains)
.endc
