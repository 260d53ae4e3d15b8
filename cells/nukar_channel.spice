* ============================================================================
* nukar_channel.spice  --  the whole readout channel
* ============================================================================

.subckt nukar_channel in shout iref trim3 trim2 trim1 trim0 vdd vss

xbias    iref  vdd   vss   vbn   vbs   vbnc   vbp    vref                          nukar_bias
xfront   in    out   out   sum   vref  vdd    vss    vbn    vbs    vbnc   vbp       nukar_front
xshaper  in    sum   shout trim3 trim2 trim1  trim0  vdd    vss    vbn              nukar_shaper

.ends nukar_channel
