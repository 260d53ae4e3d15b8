* ============================================================================
* worst.ctl  --  worst copy offset and gate-capacitor overdrive
* ============================================================================
* The deck composes offsets (V(sum) - V(in), signed, in V) and overdrive
* (V_GS - V_th of each gate capacitor, in V).

.control
let sum_offset_mv = vecmax(abs(offsets))*1e3
let cap_vov_mv    = (vecmin(overdrive) - 0.4)*1e3
.endc
