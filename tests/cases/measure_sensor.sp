measure test: gain change against the sensor capacitance
* ============================================================================
* measure_sensor.sp  --  the larger move wins, whatever its sign
* ============================================================================
* expect gain_change_pct 9.80296 0.0001
* expect gain_change_pct 6.0 0.0001

vdummy node 0 1
rdummy node 0 1k

.control
op
set pulse_small   = 89.16
set pulse_typical = 81.2
set pulse_large   = 74.5
.endc
.include benches/measure/sensor.ctl
.control
print gain_change_pct
set pulse_small   = 52
set pulse_typical = 50
set pulse_large   = 47
.endc
.include benches/measure/sensor.ctl
.control
print gain_change_pct
.endc
.end
