* ============================================================================
* nukar_front.spice  --  charge amplifier with feedback and pole-zero
* ============================================================================
* No vbpc port, since nukar_csa has no PMOS cascode. The wire loads below are
* estimates for the schematic and go when the block is drawn.

.subckt nukar_front in out sum vref vdd vss vbn vbnc vbp

xcsa  in   out  vdd   vss  vbn  vbnc  vbp       nukar_csa
xfb   in   out  vref  vg   vdd  vss   vbn       nukar_feedback
xpz   out  sum  vg                              nukar_pz

* wire estimates
cwin   in   vss  30f
cwout  out  vss  25f
cwsum  sum  vss  15f
cwvg   vg   vss  10f

.ends nukar_front
