nukar enc: equivalent noise charge at 100 nA leakage
* ============================================================================
* enc.sp  --  .noise of the whole channel over the 4 fC gain
* ============================================================================
* Keep the default solver, because KLU breaks .noise.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  vdd  0  nukar_channel
.param ileak = 100n
.param signal_ac = 1

.control
set num_threads=1

* output noise over 1 kHz to 1 GHz
noise v(shout) isignal dec 20 1k 1g 1
setplot noise2
display
setplot noise1
display

* transient gain for 4 fC
save v(shout)
tran 0.1n 1.4u 0 0.2n
meas tran base_v  avg v(shout) from=0.8u to=1u
meas tran peak_v  min v(shout) from=1u to=1.3u
let gain_v_per_c = (base_v - peak_v)/4e-15

let enc_e = noise2.onoise_total/gain_v_per_c/1.602176634e-19
print enc_e
.endc
.end
