measure test: least margin of each device group
* ============================================================================
* measure_headroom.sp  --  group minima from level-1 devices, both orders
* ============================================================================
* Level-1 devices have vdsat = vgs - vto, so the margins are known: ma 0.70,
* mb -0.15, mc 0.20, md 0.45 (PMOS, magnitudes). Group 0 holds ma and mb,
* group 1 holds mc and md, then the same devices in the other order.
* expect low_first_mv -150 0.01
* expect low_second_mv 200 0.01
* expect low_first_mv -150 0.01
* expect low_second_mv 200 0.01

vd   d   0  1.0
vd2  d2  0  0.15
vd3  d3  0  0.5
vg   g   0  0.8
ma   d   g  0  0  nmod  w=10u  l=1u
mb   d2  g  0  0  nmod  w=10u  l=1u
mc   d3  g  0  0  nmod  w=10u  l=1u
vs   s   0  1.0
vd4  d4  0  0.25
vg4  g4  0  0.2
md   d4  g4 s  s  pmod  w=10u  l=1u
.model nmod nmos level=1 vto=0.5  kp=100u
.model pmod pmos level=1 vto=-0.5 kp=50u

.control
op
set headroom_devices = ( ma mb mc md )
compose headroom_group values 0 0 1 1
let headroom_groups = 2
.endc
.include benches/measure/headroom.ctl
.control
let low_first_mv  = headroom_low[0]*1e3
let low_second_mv = headroom_low[1]*1e3
print low_first_mv low_second_mv
set headroom_devices = ( md mc mb ma )
compose headroom_group values 1 1 0 0
.endc
.include benches/measure/headroom.ctl
.control
let low_first_mv  = headroom_low[0]*1e3
let low_second_mv = headroom_low[1]*1e3
print low_first_mv low_second_mv
.endc
.end
