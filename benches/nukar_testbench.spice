* ============================================================================
* nukar_testbench.spice  --  sensor, pipeline load and channel supplies
* ============================================================================
* Shared by the benches. The sensor is 3 pF with a leakage source, and its
* signal is a 5 ns current pulse with 0.5 ns edges, so the charge's centroid
* lies 2.75 ns after tsig. The leakage's 2qI shot noise comes from a resistor
* held at 27 C whose noise current is copied into in, since ngspice current
* sources are noiseless.

.param ileak = 0
.param qsig  = 4f
.param tsig  = 1u
.param sensor_cap = 3p
.param signal_ac = 0
.param code3 = 1  code2 = 0  code1 = 0  code0 = 0

* supply, bench reference and trim code
* Each ramps from its share of ramp_start to its full value over 10 us, so a
* bench that sets ramp_start = 0 powers the channel up from 0 V.
.param ramp_start = {vdd}
.param ramp_share = {ramp_start/vdd}
vsupply  vdd_source  0    pwl(0 {ramp_start} 10u {vdd})
rsupply  vdd_source  vdd  1
iref     vdd         iref pwl(0 {10u*ramp_share} 10u 10u)
rrefout  vdd         iref 100meg

* trim levels through 1 kOhm
vcode3  code3_source  0  pwl(0 {code3*ramp_start} 10u {code3*vdd})
vcode2  code2_source  0  pwl(0 {code2*ramp_start} 10u {code2*vdd})
vcode1  code1_source  0  pwl(0 {code1*ramp_start} 10u {code1*vdd})
vcode0  code0_source  0  pwl(0 {code0*ramp_start} 10u {code0*vdd})
rcode3  code3_source  trim3  1k
rcode2  code2_source  trim2  1k
rcode1  code1_source  trim1  1k
rcode0  code0_source  trim0  1k

* sensor
csensor  in  0   {sensor_cap}
ileak    0   in  {ileak}
isignal  0   in  pwl(0 0 {tsig} 0 {tsig+0.5n} {qsig/5n} {tsig+5n} {qsig/5n} {tsig+5.5n} 0) ac {signal_ac}

* leakage shot noise, 2qI from a 27 C resistor
.param rshot = {2*1.380649e-23*300.15/(1.602176634e-19*max(ileak,1e-15))}
rshot    shot_node  0  {rshot}  temp=27
vshot    shot_node  0  0
fshot    0  in  vshot  1

* pipeline cell: closed transmission gate into 1 pF MIM
xswn   shout  vdd  hold  0    sky130_fd_pr__nfet_01v8  w=10  l=0.15  nf=2  ad=2.17  as=2.17  pd=15.9  ps=15.9
xswp   shout  0    hold  vdd  sky130_fd_pr__pfet_01v8  w=20  l=0.15  nf=4  ad=3.62  as=3.62  pd=26.4  ps=26.4
xhold  hold   0    sky130_fd_pr__cap_mim_m3_1  w=22.2  l=22.2
