* ============================================================================
* nukar_pipeline.spice  --  analogue pipeline cell loading shout
* ============================================================================
* hold_scale scales the capacitor's area, for the load bench.

.param hold_scale = 1

* closed transmission gate into 1 pF MIM
xswn   shout  vdd  hold  0    sky130_fd_pr__nfet_01v8  w=10  l=0.15  nf=2  ad=2.17  as=2.17  pd=15.9  ps=15.9
xswp   shout  0    hold  vdd  sky130_fd_pr__pfet_01v8  w=20  l=0.15  nf=4  ad=3.62  as=3.62  pd=26.4  ps=26.4
xhold  hold   0    sky130_fd_pr__cap_mim_m3_1  w={22.2*sqrt(hold_scale)}  l={22.2*sqrt(hold_scale)}
