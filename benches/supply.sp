nukar supply: gain from a supply ripple to shout, sensor returned to vdd and to ground
* ============================================================================
* supply.sp  --  supply rejection over 0.1 to 10 MHz
* ============================================================================
* psrr_db is the largest gain from the supply to shout in dB with the sensor
* returned to vdd, the return that the channel needs. psrr_ground_db gives
* the same with the sensor returned to ground, for the datasheet.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice
.param supply_ac = 1
.param sensor_return = 1

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

.control
set num_threads=1
save v(shout)

* sensor to vdd
ac dec 20 10k 100meg
meas ac psrr_db max vdb(shout) from=100k to=10meg
meas ac psrr_at_hz max_at vdb(shout) from=100k to=10meg
meas ac psrr_1mhz_db find vdb(shout) at=1meg
wrdata supply_vdd.txt vdb(shout)
set psrr_db = $&psrr_db
set psrr_at_hz = $&psrr_at_hz
set psrr_1mhz_db = $&psrr_1mhz_db

* sensor to ground
alterparam sensor_return = 0
reset
ac dec 20 10k 100meg
meas ac psrr_ground_db max vdb(shout) from=100k to=10meg
meas ac psrr_ground_1mhz_db find vdb(shout) at=1meg
wrdata supply_ground.txt vdb(shout)
let psrr_db = $psrr_db
let psrr_at_hz = $psrr_at_hz
let psrr_1mhz_db = $psrr_1mhz_db
print psrr_db psrr_at_hz psrr_1mhz_db psrr_ground_db psrr_ground_1mhz_db
.endc
.end
