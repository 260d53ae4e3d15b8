* ============================================================================
* nukar_channel.spice  --  the whole readout channel
* ============================================================================

.subckt nukar_channel in shout iref trim3 trim2 trim1 trim0 cal_in cal_en vdd vss

xbias    iref  vdd   vss   vbn   vbs   vbnc   vbp    vref                          nukar_bias
xfront   in    out   out   sum   vref  vdd    vss    vbn    vbs    vbnc   vbp       nukar_front
xshaper  in    sum   shout trim3 trim2 trim1  trim0  vdd    vss    vbn              nukar_shaper
xcal     in    cal_in cal_en vdd vss                                                nukar_cal

.ends nukar_channel
