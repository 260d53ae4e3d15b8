nukar stab_stage1: first shaper stage phase margin
* ============================================================================
* stab_stage1.sp  --  OTA1 loop broken at its output
* ============================================================================

.include benches/nukar_testbench.spice
.include benches/nukar_loop_probe.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice

xbias   iref   vdd    0      vbn    vbs    vbnc   vbp    vref                       nukar_bias
xfront  in     out    out    sum    vref   vdd    0      vbn    vbs    vbnc   vbp   nukar_front

* stage 1, probe between OTA1 and v1
xota1   in     sum    drive  vdd    0      vbn                        nukar_ota1
xfb1    load   sum    in     vrep   trimb3 trimb2 trimb1 trimb0  vdd  0  nukar_shaper_feedback

* the rest of the shaper as load
xpole   load   pa     trimb3 trimb2 trimb1 trimb0  0                nukar_shaper_pole
xst2    pa     inn    shout  vr2    vrep   trim3  trim2  trim1  trim0
+       trimb3 trimb2 trimb1 trimb0 vdd    0                          nukar_shaper_output
xota2   vr2    inn    shout  vdd    0      vbn                        nukar_ota2
xi3     trim3  trimb3 vdd    0      nukar_trim_inverter
xi2     trim2  trimb2 vdd    0      nukar_trim_inverter
xi1     trim1  trimb1 vdd    0      nukar_trim_inverter
xi0     trim0  trimb0 vdd    0      nukar_trim_inverter
cwv1    load   0      10f
cwpa    pa     0      4f

.control
set num_threads=1
ac dec 40 1k 10g
.endc
.include benches/measure/loop.ctl
.control
print pm_deg
.endc
.end
