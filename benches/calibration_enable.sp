nukar calibration_enable: cal_en asserted at rest after power-up with cal_en low
* ============================================================================
* calibration_enable.sp  --  charge injected by enabling after power-up
* ============================================================================
* Every node starts at 0 V (uic), and the supply ramps from 0 V with cal_en
* low, so the plate holds whatever potential power-up left on it. cal_en is
* asserted at 100 us with cal_in at rest, and a 4 fC sensor pulse at 104 us
* gives the scale. The enable excursion is the largest move of shout within
* 2 us, as a share of that pulse.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice
.param ramp_start = 0
.param tsig = 104u
.param enable_at = 100u

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_enable  vdd  0  nukar_channel

* cal_en asserted late, in series with the supply's 1 kOhm cal_en level at 0 V
venable  cal_enable  cal_en  pwl(0 0 {enable_at} 0 {enable_at+5n} {vdd})

* timestep grid over the pulse
* The 5 ns step limit that keeps the 100 us run short would blur the peak, so
* an unloaded clock adds a breakpoint every 0.25 ns from 104 us on.
vgrid  grid  0  pulse(0 1 104u 0.1n 0.1n 0.15n 0.5n)
rgrid  grid  0  1meg

.control
set num_threads=1
set t_signal = 104e-6
save v(shout) v(xchannel.xcal.plate)
tran 1n 104.4u 0 5n uic
meas tran plate_before_v find v(xchannel.xcal.plate) at=99.9u
set excursion_start = 100e-6
set excursion_end = 102e-6
.endc
.include benches/measure/excursion.ctl
.include benches/measure/pulse.ctl
.control
let enable_mv = excursion_mv
let cal_enable_pct = 100*enable_mv/pulse_mv
let plate_before_mv = plate_before_v*1e3
print plate_before_mv enable_mv pulse_mv cal_enable_pct
.endc
.end
