* ============================================================================
* shaper.sp  --  shaper block, its own output noise
* ============================================================================
* The front is replaced by what the shaper sees of it at sum: its rest level
* and current, and its admittance as a noiseless conductance and capacitor
* taken at the shaper's corner frequency. The front's own noise is in the
* front block's run.

.include benches/nukar_supply.spice
.include benches/nukar_pipeline.spice
.include cells/nukar_shaper.spice
.param sum_level = 1.4  sum_current = 200n  sum_conductance = 4u  sum_capacitance = 0.45p

xbias    iref  vdd  0      vbn    vbs    vbnc   vbp    vref                nukar_bias
xshaper  in    sum  shout  trim3  trim2  trim1  trim0  vdd   0   vbn       nukar_shaper

* the front as seen at sum
vin    in   0   {sum_level}
isum   sum  0   dc {sum_current}  ac 1
gsum   sum  in  sum  in  {sum_conductance}
csum   sum  in  {sum_capacitance}

.control
noise v(shout) isum dec 20 1k 1g 1
print onoise_total > shaper_noise.txt
.endc
