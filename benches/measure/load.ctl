* ============================================================================
* load.ctl  --  largest moves against the 1 pF load
* ============================================================================
* The deck composes load_pf, load_mv and load_tpeak, one entry a load, with
* exactly one entry at 1 pF. Each shift keeps the sign of the larger move.

.control
let load_reference = (load_pf eq 1)
let load_count = mean(load_reference)*length(load_reference)
if load_count = 1
  let load_mv_ref    = mean(load_mv*load_reference)*length(load_reference)
  let load_tpeak_ref = mean(load_tpeak*load_reference)*length(load_reference)
  let load_gain_move  = 100*(load_mv/load_mv_ref - 1)
  let load_tpeak_move = load_tpeak - load_tpeak_ref
  let load_gain_up    = vecmax(load_gain_move)
  let load_gain_down  = vecmin(load_gain_move)
  let load_tpeak_up   = vecmax(load_tpeak_move)
  let load_tpeak_down = vecmin(load_tpeak_move)
  if abs(load_gain_down) > load_gain_up
    let load_gain_change_pct = load_gain_down
  else
    let load_gain_change_pct = load_gain_up
  end
  if abs(load_tpeak_down) > load_tpeak_up
    let load_tpeak_shift_ns = load_tpeak_down
  else
    let load_tpeak_shift_ns = load_tpeak_up
  end
else
  echo "Error: load.ctl needs exactly one load at 1 pF"
end
.endc
