nukar sensor: 4 fC gain at 2, 3 and 4 pF of sensor capacitance
* ============================================================================
* sensor.sp  --  gain and peaking time against the sensor capacitance
* ============================================================================

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

* 2 pF
.control
set num_threads=1
set t_signal = 1e-6
alterparam sensor_cap = 2p
reset
save v(shout)
tran 0.1n 1.4u 0 0.2n
.endc
.include benches/measure/pulse.ctl
.control
let pulse_2pf_mv = pulse_mv
let tpeak_2pf_ns = tpeak_ns
print pulse_2pf_mv tpeak_2pf_ns
set pulse_small = $&pulse_mv
.endc

* 3 pF
.control
alterparam sensor_cap = 3p
reset
tran 0.1n 1.4u 0 0.2n
.endc
.include benches/measure/pulse.ctl
.control
let pulse_3pf_mv = pulse_mv
print pulse_3pf_mv
set pulse_typical = $&pulse_mv
.endc

* 4 pF
.control
alterparam sensor_cap = 4p
reset
tran 0.1n 1.4u 0 0.2n
.endc
.include benches/measure/pulse.ctl
.control
let pulse_4pf_mv = pulse_mv
let tpeak_4pf_ns = tpeak_ns
print pulse_4pf_mv tpeak_4pf_ns
set pulse_large = $&pulse_mv
.endc
.include benches/measure/sensor.ctl
.control
print gain_change_pct
.endc
.end
