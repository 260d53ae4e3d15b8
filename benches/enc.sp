nukar enc: equivalent noise charge at 100 nA leakage
* ============================================================================
* enc.sp  --  .noise of the whole channel over the 4 fC gain
* ============================================================================
* The poly resistors must make noise, so R1's share of the output noise is
* printed as well. Each block's share of the output noise power comes from
* the bench's post script.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice
.param ileak = 100n
.param signal_ac = 1

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

.control
set num_threads=1
.endc
.include benches/measure/enc.ctl
.control
let r1_noise_uv = onoise_total_r.xchannel.xshaper.xfb1.xr1f.rbody*1e6
print enc_e r1_noise_uv

* every source's integrated noise, split into blocks by benches/noise_shares.py
print all > noise_sources.txt
.endc
.end
