nukar dc: operating point and headroom at 0 and 100 nA
* ============================================================================
* dc.sp  --  replica levels, copy offset and headroom per node
* ============================================================================
* Headroom figures are margins in mV: a device's V_DS above its saturation
* voltage, a gate capacitor's overdrive above 400 mV, and the room left at
* the amplifier outputs at the peak of 20 fC with 100 nA of leakage.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice
.param qsig = 20f

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  vdd  0  nukar_channel

.control
set num_threads=1

* ----------------------------------------------------------------------------
* No leakage
* ----------------------------------------------------------------------------
op
let vg_v       = v(xchannel.xfront.vg)
let mf_isat_na = @m.xchannel.xfront.xfb.xms.msky130_fd_pr__nfet_01v8[id]*1e9
let vg_sink_mv = (vg_v - @m.xchannel.xfront.xfb.xms.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let out_top_mv = (v(vdd) - v(xchannel.out) - @m.xchannel.xfront.xcsa.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let fold_mv    = (v(xchannel.xfront.xcsa.fold) - v(xchannel.xfront.xcsa.sn) - @m.xchannel.xfront.xcsa.xmn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
print vg_v mf_isat_na vg_sink_mv out_top_mv fold_mv

* gate capacitor overdrive, lowest of C1, C2, C5 and the stage-2 reference
let vov_c1v = v(xchannel.xshaper.v1) - @m.xchannel.xshaper.xfb1.xc1v.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov_c1s = v(xchannel.sum) - @m.xchannel.xshaper.xfb1.xc1s.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov_c2  = v(xchannel.xshaper.pa) - @m.xchannel.xshaper.xpole.xc.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov_c5o = v(shout) - @m.xchannel.xshaper.xst2.xc5o.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov_c5i = v(xchannel.xshaper.inn) - @m.xchannel.xshaper.xst2.xc5i.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov_cr  = v(xchannel.xshaper.vr2) - @m.xchannel.xshaper.xst2.xcr.msky130_fd_pr__nfet_01v8_lvt[vth]
let overdrive = vector(6)
let overdrive[0] = vov_c1v
let overdrive[1] = vov_c1s
let overdrive[2] = vov_c2
let overdrive[3] = vov_c5o
let overdrive[4] = vov_c5i
let overdrive[5] = vov_cr
set first_op = $curplot

* output stage saturation voltages, kept for the 20 fC peak below
let sat_top = @m.xchannel.xshaper.xota1.xm5.msky130_fd_pr__pfet_01v8[vdsat] + @m.xchannel.xshaper.xota1.xm7.msky130_fd_pr__pfet_01v8[vdsat]
set sat_top = $&sat_top
let floor_out = v(xchannel.xshaper.xota2.d2) + @m.xchannel.xshaper.xota2.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set floor_out = $&floor_out
let offset_zero = v(xchannel.sum) - v(in)
set offset_zero = $&offset_zero

* ----------------------------------------------------------------------------
* 100 nA
* ----------------------------------------------------------------------------
alterparam ileak = 100n
reset
op
let mf_vsd_mv = (v(in) - v(xchannel.out))*1e3
let offset_leak = v(xchannel.sum) - v(in)
set offset_leak = $&offset_leak
let out_bottom_mv = (v(xchannel.out) - 20e-15/206e-15 - v(xchannel.xfront.xcsa.fold) - @m.xchannel.xfront.xcsa.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
print mf_vsd_mv out_bottom_mv

* room at the amplifier outputs at the 20 fC peak
save v(xchannel.xshaper.v1) v(shout) v(vdd)
tran 0.1n 1.4u 0 0.5n
meas tran v1_peak    max v(xchannel.xshaper.v1) from=1u to=1.4u
meas tran shout_low  min v(shout) from=1u to=1.4u
let v1_room_mv    = (v(vdd)[0] - v1_peak - $sat_top)*1e3
let shout_room_mv = (shout_low - $floor_out)*1e3
print v1_room_mv shout_room_mv

* worst copy offset and gate-capacitor overdrive
let offsets = vector(2)
let offsets[0] = $offset_zero
let offsets[1] = $offset_leak
let overdrive = {$first_op}.overdrive
.endc
.include benches/measure/worst.ctl
.control
print sum_offset_mv cap_vov_mv
.endc
.end
