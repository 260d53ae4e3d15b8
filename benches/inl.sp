nukar inl: linearity over 0.5 to 20 fC
* ============================================================================
* inl.sp  --  peak residuals from the least-squares line
* ============================================================================
* The heights are measured as in benches/measure/pulse.ctl, which cannot be
* included inside a loop.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  vdd  0  nukar_channel

.control
set num_threads=1
save v(shout)
set heights = ( )
foreach q 0.5f 1f 2f 4f 8f 12f 16f 20f
  alterparam qsig = $q
  reset
  tran 0.1n 1.4u 0 0.2n
  meas tran base_v  avg v(shout) from=0.9u to=1u
  meas tran peak_v  min v(shout) from=1u to=1.3u
  let height_mv = (base_v - peak_v)*1e3
  set heights = ( $heights $&height_mv )
end
compose height values $heights
compose charge values 0.5 1 2 4 8 12 16 20
.endc
.include benches/measure/fit.ctl
.control
print inl_pct
.endc
.end
