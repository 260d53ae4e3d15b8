nukar stab_csa: charge loop phase margin with the 3 pF sensor
* ============================================================================
* stab_csa.sp  --  charge loop broken at the amplifier output
* ============================================================================

.include benches/nukar_testbench.spice
.include benches/nukar_loop_probe.spice
.include cells/nukar_front.spice
.include cells/nukar_bias.spice
.include cells/nukar_shaper.spice
.include cells/nukar_ota1.spice
.include cells/nukar_ota2.spice

* charge loop, probe between the amplifier output and the feedback side
xbias   iref   vdd    0      vbn    vbs    vbnc   vbp    vref                       nukar_bias
xfront  in     drive  load   sum    vref   vdd    0      vbn    vbs    vbnc   vbp   nukar_front
xsh     in     sum    shout  trim3  trim2  trim1  trim0  vdd    0      vbn          nukar_shaper

.control
set num_threads=1
ac dec 40 1k 10g
.endc
.include benches/measure/loop.ctl
.control
print pm_deg loop_3mhz_db
.endc
.end
