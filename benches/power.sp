nukar power: idle supply power from a transient
* ============================================================================
* power.sp  --  idle power, bench reference included
* ============================================================================

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel
.param qsig = 0

.control
set num_threads=1
save i(vsupply) v(vdd_source)
tran 10n 20u 0 20n

* idle window after settling
meas tran supply_a avg i(vsupply) from=10u to=20u
let power_uw = -supply_a*v(vdd_source)[0]*1e6
print power_uw
.endc
.end
