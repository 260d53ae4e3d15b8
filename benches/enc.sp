nukar enc: equivalent noise charge at 100 nA leakage
* ============================================================================
* enc.sp  --  .noise of the whole channel over the 4 fC gain
* ============================================================================
* Keep the default solver, because KLU breaks .noise. The poly resistors must
* make noise, so R1's share of the output noise is printed as well. Each
* block's share of the output noise power comes from the bench's post script.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice
.param ileak = 100n
.param signal_ac = 1

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  vdd  0  nukar_channel

* output noise over 1 kHz to 1 GHz, then the transient gain for 4 fC
.control
set num_threads=1
set t_signal = 1e-6
noise v(shout) isignal dec 20 1k 1g 1
set noise_plot = $curplot
save v(shout)
tran 0.1n 1.4u 0 0.2n
.endc
.include benches/measure/pulse.ctl
.control
set gain_mv = $&pulse_mv
setplot $noise_plot
let enc_e = onoise_total/($gain_mv*1e-3/4e-15)/1.602176634e-19
let r1_noise_uv = onoise_total_r.xchannel.xshaper.xfb1.xr1f.rbody*1e6
print enc_e r1_noise_uv

* every source's integrated noise, split into blocks by benches/noise_shares.py
print all > noise_sources.txt
.endc
.end
