* ============================================================================
* enc.ctl  --  ENC from the noise at shout over the 4 fC transient gain
* ============================================================================
* Keep the default solver, because KLU breaks .noise. The noise plot stays
* current afterwards, so a deck can list its sources. A deck with a second
* channel sets enc_node and enc_source to that channel's output and signal.

.control
if $?enc_node
else
  set enc_node = shout
end
if $?enc_source
else
  set enc_source = isignal
end
set t_signal = 1e-6

* .noise writes nothing while a save list stands, so earlier saves go first
delete all
noise v($enc_node) $enc_source dec 20 1k 1g 1
set noise_plot = $curplot
save v($enc_node)
tran 0.1n 1.4u 0 0.2n
set pulse_node = $enc_node
.endc
.include benches/measure/pulse.ctl
.control
set gain_mv = $&pulse_mv
setplot $noise_plot
let enc_e = onoise_total/($gain_mv*1e-3/4e-15)/1.602176634e-19
.endc
