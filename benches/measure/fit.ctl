* ============================================================================
* fit.ctl  --  largest residual from the least-squares line
* ============================================================================
* The deck composes charge (fC) and height (mV). The residual is taken over
* the fitted output at the largest charge.

.control
let charge_mean = mean(charge)
let height_mean = mean(height)
let slope       = (mean(charge*height) - charge_mean*height_mean)/(mean(charge*charge) - charge_mean*charge_mean)
let offset      = height_mean - slope*charge_mean
let residual    = abs(height - (offset + slope*charge))
let inl_pct     = 100*vecmax(residual)/(offset + slope*vecmax(charge))
.endc
