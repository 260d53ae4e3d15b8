measure test: a tail that stays on the pulse side is no undershoot
* ============================================================================
* measure_undershoot_none.sp  --  excursion below the baseline reads zero
* ============================================================================
* expect undershoot_pct 0.0 0.0001

vshout shout 0 pwl(0 1.5 1.01u 1.5 1.05275u 1.42 1.15u 1.496 1.35u 1.492 1.8u 1.5 5u 1.5)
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
