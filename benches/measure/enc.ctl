* ============================================================================
* enc.ctl  --  ENC from the noise at shout over the 4 fC transient gain
* ============================================================================
* Keep the default solver, because KLU breaks .noise. The noise plot stays
* current afterwards, so a deck can list its sources.

.control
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
.endc
