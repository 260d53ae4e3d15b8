nukar stab_csa: charge loop phase margin with the 3 pF sensor
* ============================================================================
* stab_csa.sp  --  charge loop broken at the amplifier output
* ============================================================================

.include benches/nukar_testbench.spice
.include benches/nukar_loop_probe.spice
.include cells/nukar_shaper.spice

* charge loop, probe between the amplifier and its feedback
xbias  iref   vdd    0      vbn    vbnc   vbp    vref        nukar_bias
xcsa   in     drive  vdd    0      vbn    vbnc   vbp         nukar_csa
xfb    in     load   vref   vg     vdd    0      vbn         nukar_feedback
xpz    load   sum    vg                                      nukar_pz
xsh    in     sum    shout  trim3  trim2  trim1  trim0  vdd  0  vbn  nukar_shaper

* wire estimates as in nukar_front
cwin   in     0      30f
cwout  load   0      25f
cwsum  sum    0      15f
cwvg   vg     0      10f

.control
set num_threads=1
ac dec 40 1k 10g
.endc
.include benches/measure/loop.ctl
.control
print pm_deg
.endc
.end
