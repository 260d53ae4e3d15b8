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
let v_first = v(load)
let i_first = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let d = 2*(ac1.i_first*v(load) - ac1.v_first*i(vprobe)) + ac1.v_first + i(vprobe)
let loop = -1/(1 - 1/d)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossover_hz
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
