nukar inl: linearity over 0.5 to 20 fC
* ============================================================================
* inl.sp  --  peak residuals from the least-squares line
* ============================================================================
* The heights are measured as in benches/measure/pulse.ctl, which cannot be
* included inside a loop. inl_stored_pct is the same fit on the pipeline
* cell's capacitor (hold), the sample that the pipeline keeps.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

.control
set num_threads=1
save v(shout) v(hold)
set heights = ( )
set heights_stored = ( )
foreach q 0.5f 1f 2f 4f 8f 12f 16f 20f
  alterparam qsig = $q
  reset
  tran 0.1n 1.4u 0 0.2n
  meas tran base_v  avg v(shout) from=0.9u to=1u
  meas tran peak_v  min v(shout) from=1u to=1.3u
  meas tran base_stored_v  avg v(hold) from=0.9u to=1u
  meas tran peak_stored_v  min v(hold) from=1u to=1.3u
  let height_mv = (base_v - peak_v)*1e3
  let height_stored_mv = (base_stored_v - peak_stored_v)*1e3
  set heights = ( $heights $&height_mv )
  set heights_stored = ( $heights_stored $&height_stored_mv )
end
compose charge values 0.5 1 2 4 8 12 16 20
compose height values $heights_stored
.endc
.include benches/measure/fit.ctl
.control
let inl_stored_pct = inl_pct
compose height values $heights
.endc
.include benches/measure/fit.ctl
.control
print inl_pct inl_stored_pct
.endc
.end
