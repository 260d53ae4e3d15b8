measure test: worst offset and overdrive in both orders
* ============================================================================
* measure_worst.sp  --  the largest |offset| and the smallest overdrive win
* ============================================================================
* expect sum_offset_mv 4.0 0.0001
* expect cap_vov_mv 50.0 0.0001
* expect sum_offset_mv 4.0 0.0001
* expect cap_vov_mv 50.0 0.0001

vdummy node 0 1
rdummy node 0 1k

.control
op
let offsets = vector(2)
let offsets[0] = 0.001
let offsets[1] = -0.004
compose overdrive values 0.45 0.9 0.6
.endc
.include benches/measure/worst.ctl
.control
print sum_offset_mv cap_vov_mv
let offsets = vector(2)
let offsets[0] = -0.004
let offsets[1] = 0.001
compose overdrive values 0.6 0.9 0.45
.endc
.include benches/measure/worst.ctl
.control
print sum_offset_mv cap_vov_mv
.endc
.end
