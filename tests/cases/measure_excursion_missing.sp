measure test: no shout node, so the measurement must fail
* ============================================================================
* measure_excursion_missing.sp  --  missing output waveform
* ============================================================================
* expect error

vout  out 0 pwl(0 1.3476 1u 1.3476 1.5u 1.34764 2u 1.3476 6u 1.3476)
rout  out 0 1meg

.control
tran 5n 6u 0 5n
set excursion_start = 1e-6
set excursion_end = 4e-6
.endc
.include benches/measure/excursion.ctl
.control
print excursion_mv
.endc
.end
