* ============================================================================
* excursion.ctl  --  largest move of shout from its baseline
* ============================================================================
* The deck sets excursion_start and excursion_end, in seconds. The baseline is
* shout's average over the 100 ns before the start. The move is measured on
* shout less that average, because a measure keeps only seven digits, which
* is 1 uV at shout's rest.

.control
let excursion_from = $excursion_start
let excursion_to   = $excursion_end
let excursion_base_from = excursion_from - 100e-9
meas tran excursion_base avg v(shout) from=excursion_base_from to=excursion_from
let shout_move = v(shout) - excursion_base
meas tran excursion_rest avg shout_move from=excursion_base_from to=excursion_from
meas tran excursion_high max shout_move from=excursion_from to=excursion_to
meas tran excursion_low  min shout_move from=excursion_from to=excursion_to
let excursion_mv = (excursion_high - excursion_rest)*1e3
if excursion_rest - excursion_low > excursion_high - excursion_rest
  let excursion_mv = (excursion_rest - excursion_low)*1e3
end
.endc
