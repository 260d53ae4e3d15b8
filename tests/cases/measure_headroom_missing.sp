measure test: a listed device that does not exist
* ============================================================================
* measure_headroom_missing.sp  --  an unknown device must end in an error
* ============================================================================
* expect error

vd   d   0  1.0
vg   g   0  0.8
ma   d   g  0  0  nmod  w=10u  l=1u
.model nmod nmos level=1 vto=0.5 kp=100u

.control
op
set headroom_devices = ( ma mz )
compose headroom_group values 0 0
let headroom_groups = 1
.endc
.include benches/measure/headroom.ctl
.control
let low_first_mv = headroom_low[0]*1e3
print low_first_mv
.endc
.end
