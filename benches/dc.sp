nukar dc: operating point and headroom at 0 and 100 nA
* ============================================================================
* dc.sp  --  replica levels, copy offset and headroom per device group
* ============================================================================
* The charge amplifier is built here from its schematic cells, because an
* extracted core carries no device names to read. Extraction adds capacitance
* only, so the operating point is the same. Headroom figures are the least
* V_DS - V_DSAT over each group's devices in mV, at rest (0 and 100 nA) and
* over a 20 fC pulse at 100 nA.

.include benches/nukar_testbench.spice
.include cells/nukar_csa.spice
.include cells/nukar_feedback.spice
.include cells/nukar_pz.spice
.include cells/nukar_shaper.spice
.include benches/measure/headroom_devices.ctl
.param qsig = 20f

xbias    iref  vdd   0      vbn    vbs    vbnc   vbp   vref               nukar_bias
xcsa     in    out   vdd    0      vbs    vbnc   vbp                      nukar_csa
xfb      in    out   vref   vg     vdd    0      vbn                      nukar_feedback
xpz      out   sum   vg                                                   nukar_pz
xshaper  in    sum   shout  trim3  trim2  trim1  trim0  vdd  0  vbn       nukar_shaper

* capacitor knee probe, one C1 device with its well at 0 V
vknee  cap_knee_v  0  0
xknee  0  cap_knee_v  0  0  sky130_fd_pr__pfet_01v8  w=2.70  l=2.70  ad=0.783  as=0.783  pd=5.98  ps=5.98

* ----------------------------------------------------------------------------
* No leakage
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let vg_v       = v(vg)
let mf_isat_na = @m.xfb.xms.msky130_fd_pr__nfet_01v8[id]*1e9
print vg_v mf_isat_na

* gate capacitor overdrive, lowest of C1, C2, C5 and the stage-2 reference
* Every gate capacitor is a pfet_01v8 in accumulation, gate on the signal and
* well on its common node. Each entry is that gate-to-well bias here, less the
* knee of the probe device further down.
let overdrive = vector(6)
let overdrive[0] = v(xshaper.v1) - v(xshaper.xfb1.cm1)
let overdrive[1] = v(sum) - v(xshaper.xfb1.cm1)
let overdrive[2] = v(xshaper.pa)
let overdrive[3] = v(shout) - v(xshaper.xst2.cm5)
let overdrive[4] = v(xshaper.inn) - v(xshaper.xst2.cm5)
let overdrive[5] = v(xshaper.vr2)
let offset_zero = v(sum) - v(in)
set offset_zero = $&offset_zero
set first_op = $curplot

* OTA2 input offset
let ota2_offset_mv = (v(xshaper.inn) - v(xshaper.vr2))*1e3
print ota2_offset_mv
.endc
.include benches/measure/headroom.ctl
.control
let rest_zero = headroom_low

* ----------------------------------------------------------------------------
* 100 nA
* ----------------------------------------------------------------------------
alterparam ileak = 100n
reset
op
let mf_vsd_mv = (v(in) - v(out))*1e3
let offset_leak = v(sum) - v(in)
set offset_leak = $&offset_leak
print mf_vsd_mv
.endc
.include benches/measure/headroom.ctl
.control
let rest_leak = headroom_low
set leak_op = $curplot

* 20 fC at 100 nA
foreach device $headroom_devices
  save @{$device}[vds] @{$device}[vdsat]
end
tran 0.1n 1.6u 0 0.5n
.endc
.include benches/measure/headroom.ctl
.control
let rest = {$first_op}.rest_zero
let rest_leak = {$leak_op}.rest_leak
let excess = rest - rest_leak
let rest = rest - (excess + abs(excess))/2
let peak = headroom_low
let headroom_csa_mv              = rest[0]*1e3
let headroom_csa_peak_mv         = peak[0]*1e3
let headroom_replica_mv          = rest[1]*1e3
let headroom_replica_peak_mv     = peak[1]*1e3
let headroom_ota1_mv             = rest[2]*1e3
let headroom_ota1_peak_mv        = peak[2]*1e3
let headroom_ota2_mv             = rest[3]*1e3
let headroom_ota2_peak_mv        = peak[3]*1e3
let headroom_level_shift_mv      = rest[4]*1e3
let headroom_level_shift_peak_mv = peak[4]*1e3
let headroom_bias_mv             = rest[5]*1e3
let headroom_bias_peak_mv        = peak[5]*1e3
print headroom_csa_mv headroom_csa_peak_mv headroom_replica_mv headroom_replica_peak_mv
print headroom_ota1_mv headroom_ota1_peak_mv headroom_ota2_mv headroom_ota2_peak_mv
print headroom_level_shift_mv headroom_level_shift_peak_mv headroom_bias_mv headroom_bias_peak_mv

* gate capacitor knee
* The gate capacitors are PMOS devices in accumulation, which have no threshold. Their
* knee is taken as the gate-to-well bias at which they hold 77 % of their
* capacitance at 1.2 V, the share that an lvt NMOS gate capacitor holds at
* its threshold (75 to 79 % over the corners).
save @m.xknee.msky130_fd_pr__pfet_01v8[cgg]
dc vknee 0 1.2 0.005
let knee_share = @m.xknee.msky130_fd_pr__pfet_01v8[cgg]/@m.xknee.msky130_fd_pr__pfet_01v8[cgg][240]
meas dc cap_knee_v when knee_share=0.77 cross=1
print cap_knee_v

* worst copy offset and gate-capacitor overdrive
let offsets = vector(2)
let offsets[0] = $offset_zero
let offsets[1] = $offset_leak
let overdrive = {$first_op}.overdrive
let overdrive = overdrive - cap_knee_v
.endc
.include benches/measure/worst.ctl
.control
print sum_offset_mv cap_vov_mv
.endc
.end
