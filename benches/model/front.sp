* ============================================================================
* front.sp  --  charge amplifier block, input noise and sum admittance
* ============================================================================
* In the channel OTA1 holds sum at in. Here a noiseless copy of in holds it,
* and a noiseless 1 V/uA transresistance reads the current into sum, so that
* every source of the block is its own: the sensor's leakage, the bias, M1
* and its fold, Mf and Mpz.

.include benches/nukar_supply.spice
.include benches/nukar_sensor.spice
.param ileak = 100n
.param signal_ac = 1

xbias   iref  vdd  0    vbn  vbs   vbnc  vbp  vref                   nukar_bias
xfront  in    out  out  sum  vref  vdd   0    vbn  vbs  vbnc  vbp    nukar_front

* virtual ground at sum
esum  sum_hold  0    in    0  1
vsum  sum_hold  sum  dc 0  ac 0
hsum  isum      0    vsum  1e6

.control
op
print v(in) i(vsum) > front_op.txt

* input-referred noise at the design's sensor and at a larger one
noise v(isum) isignal dec 20 1k 1g 1
setplot previous
wrdata front_noise_small.txt inoise_spectrum
alterparam sensor_cap = 5p
reset
noise v(isum) isignal dec 20 1k 1g 1
setplot previous
wrdata front_noise_large.txt inoise_spectrum

* admittance that the block presents to the shaper at sum
alterparam sensor_cap = 3p
reset
alter isignal ac = 0
alter vsum ac = 1
ac dec 20 1k 1g
let y_sum = i(vsum)/v(sum)
wrdata front_admittance.txt y_sum
.endc
