* ============================================================================
* nukar_pipeline.spice  --  analogue pipeline cell loading shout
* ============================================================================
* hold_scale scales the capacitor's area, for the load bench.

.param hold_scale = 1

* closed write switch into 1 pF MIM
* Both halves are lvt, because standard-threshold devices leave a gap near
* 0.9 V at ss 0 C where body effect lifts both thresholds (7.8 kOhm there).
xswn   shout  vdd  hold  0    sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.15  nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16  $ under 0.71 kOhm over 0.7 to 1.55 V
xswp   shout  0    hold  vdd  sky130_fd_pr__pfet_01v8_lvt  w=20  l=0.35  nf=4  ad=2.9   as=4.35  pd=21.16  ps=31.74  $ least lvt length
xhold  hold   0    sky130_fd_pr__cap_mim_m3_1  w={22.2*sqrt(hold_scale)}  l={22.2*sqrt(hold_scale)}
