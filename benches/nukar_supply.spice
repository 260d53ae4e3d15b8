* ============================================================================
* nukar_supply.spice  --  channel supply, bench reference and trim code
* ============================================================================
* Each source ramps from its share of ramp_start to its full value over
* 10 us, so a bench that sets ramp_start = 0 powers the channel up from 0 V.
* supply_ac puts an .ac signal on the supply and on the trim levels, which a
* chip takes from the same rail.

.param code3 = 1  code2 = 0  code1 = 0  code0 = 0
.param ramp_start = {vdd}
.param ramp_share = {ramp_start/vdd}
.param supply_ac = 0

* supply and bench reference
vsupply  vdd_source  0    pwl(0 {ramp_start} 10u {vdd})  ac {supply_ac}
rsupply  vdd_source  vdd  1
iref     vdd         iref pwl(0 {2.5u*ramp_share} 10u 2.5u)
rrefout  vdd         iref 100meg

* trim levels through 1 kOhm
vcode3  code3_source  0  pwl(0 {code3*ramp_start} 10u {code3*vdd})  ac {code3*supply_ac}
vcode2  code2_source  0  pwl(0 {code2*ramp_start} 10u {code2*vdd})  ac {code2*supply_ac}
vcode1  code1_source  0  pwl(0 {code1*ramp_start} 10u {code1*vdd})  ac {code1*supply_ac}
vcode0  code0_source  0  pwl(0 {code0*ramp_start} 10u {code0*vdd})  ac {code0*supply_ac}
rcode3  code3_source  trim3  1k
rcode2  code2_source  trim2  1k
rcode1  code1_source  trim1  1k
rcode0  code0_source  trim0  1k

* calibration: cal_en as a static level, cal_in resting at vdd
* A bench that calibrates sets cal_on = 1 and cal_step. cal_in then sits
* cal_step below vdd from the start, as after its slow fall, and returns to
* vdd over cal_rise at tcal, which injects Cinj cal_step.
.param cal_on = 0  cal_step = 0  tcal = 1u  cal_rise = 5n
vcalen  cal_en_source  0  pwl(0 {cal_on*ramp_start} 10u {cal_on*vdd})  ac {cal_on*supply_ac}
rcalen  cal_en_source  cal_en  1k
vcalin  vdd  cal_in_source  pwl(0 {cal_step} {tcal} {cal_step} {tcal+cal_rise} 0)
rcalin  cal_in_source  cal_in  100
