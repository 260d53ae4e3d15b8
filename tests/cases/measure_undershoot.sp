measure test: 8 mV above the baseline after an 80 mV falling pulse
* ============================================================================
* measure_undershoot.sp  --  undershoot of 10 % with a known answer
* ============================================================================
* expect undershoot_pct 10.0 0.02

vshout shout 0 pwl(0 1.5 1.01u 1.5 1.05275u 1.42 1.15u 1.5 1.35u 1.508 1.8u 1.5 5u 1.5)
rload  shout 0 1meg

.control
set t_signal = 1e-6
tran 0.05n 5u 0 0.5n
.endc
.include benches/measure/pulse.ctl
.include benches/measure/undershoot.ctl
.control
print undershoot_pct
.endc
.end
