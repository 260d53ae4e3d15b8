* ============================================================================
* sensor.ctl  --  4 fC gain moved by the sensor capacitance
* ============================================================================
* The deck sets pulse_small, pulse_typical and pulse_large, the 4 fC pulse
* heights at 2, 3 and 4 pF. The figure is the larger move of the two against
* the 3 pF gain, whatever its sign.

.control
let change_small = 100*($pulse_small/$pulse_typical - 1)
let change_large = 100*($pulse_large/$pulse_typical - 1)
let gain_change_pct = max(abs(change_small), abs(change_large))
.endc
