measure test: two-pole loop with a known phase margin
* ============================================================================
* measure_loop.sp  --  gain 1000, poles at 1 kHz and 2 MHz, margin 65.6 deg
* ============================================================================
* expect pm_deg 65.59 0.3
* expect loop_3mhz_db -14.66 0.05

.include benches/nukar_loop_probe.spice

* inverting transconductor into the first pole, buffer, second pole
gamp    0   first  load  0  1m
rfirst  first 0  1meg
cfirst  first 0  {1/(2*3.14159265*1e3*1meg)}
ebuf    buf   0  first 0   -1
rsecond buf   second  1k
csecond second 0  {1/(2*3.14159265*2e6*1k)}
eout    drive 0  second 0  1

.control
ac dec 40 1k 10g
.endc
.include benches/measure/loop.ctl
.control
print pm_deg loop_3mhz_db
.endc
.end
