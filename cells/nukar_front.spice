* ============================================================================
* nukar_front.spice  --  charge amplifier with feedback and pole-zero
* ============================================================================
* The amplifier output (out) and the feedback side (fbout) are separate
* ports, joined one level up, so that a stability bench can break the charge
* loop outside this cell.

.subckt nukar_front in out fbout sum vref vdd vss vbn vbs vbnc vbp

xcsa  in   out    vdd   vss  vbs  vbnc  vbp       nukar_csa
xfb   in   fbout  vref  vg   vdd  vss   vbn       nukar_feedback
xpz   fbout sum   vg                              nukar_pz

.ends nukar_front
