measure test: small moves of shout either way from a high rest
* ============================================================================
* measure_excursion.sp  --  40 uV up, then 65 uV down, at a 1.3476 V rest
* ============================================================================
* expect excursion_mv 0.04 0.000001
* expect excursion_mv 0.065 0.000001

vshout shout 0 pwl(0 1.3476 1u 1.3476 1.5u 1.34764 2u 1.3476 2.5u 1.347535 3u 1.3476 6u 1.3476)
rshout shout 0 1meg

.control
tran 5n 6u 0 5n
set excursion_start = 1e-6
set excursion_end = 2.2e-6
.endc
.include benches/measure/excursion.ctl
.control
print excursion_mv
set excursion_end = 4e-6
.endc
.include benches/measure/excursion.ctl
.control
print excursion_mv
.endc
.end
