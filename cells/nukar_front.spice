* ============================================================================
* nukar_front.spice  --  charge amplifier with feedback and pole-zero
* ============================================================================
* The amplifier output (out) and the feedback side (fbout) are separate
* ports, joined one level up, so that a stability bench can break the charge
* loop outside this cell. The wire loads below are estimates for the
* schematic and go when the block is drawn.

.subckt nukar_front in out fbout sum vref vdd vss vbn vbs vbnc vbp

xcsa  in   out    vdd   vss  vbs  vbnc  vbp       nukar_csa
xfb   in   fbout  vref  vg   vdd  vss   vbn       nukar_feedback
xpz   fbout sum   vg                              nukar_pz

* wire estimates
cwin   in     vss  30f
cwout  fbout  vss  25f
cwsum  sum    vss  15f
cwvg   vg     vss  10f

.ends nukar_front
