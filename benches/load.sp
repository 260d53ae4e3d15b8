nukar load: 4 fC pulse against the pipeline cell's capacitance
* ============================================================================
* load.sp  --  peaking time and height at 0.5 to 2 pF of load
* ============================================================================
* The cell's MIM capacitor is scaled by area behind the same write switch.
* The shifts are the largest moves at 0.5 and 2 pF against 1 pF, signed as
* the larger of the two.

.include benches/nukar_testbench.spice
.include cells/nukar_front.spice
.include cells/nukar_shaper.spice
.include cells/nukar_channel.spice

xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel

.control
set num_threads=1
set t_signal = 1e-6
save v(shout)
set heights = ( )
set peaks = ( )
foreach cell_pf 0.5 0.75 1 1.5 2
  alterparam hold_scale = $cell_pf
  reset
  tran 0.05n 1.3u 0 0.1n
  meas tran base_v  avg    v(shout) from=0.9u to=1u
  meas tran peak_v  min    v(shout) from=1u   to=1.3u
  meas tran tmax_s  min_at v(shout) from=1u   to=1.3u
  let height_mv = (base_v - peak_v)*1e3
  let peak_ns = (tmax_s - 1e-6 - 2.75e-9)*1e9
  set heights = ( $heights $&height_mv )
  set peaks = ( $peaks $&peak_ns )
  echo "load point: $cell_pf pF, $&height_mv mV, $&peak_ns ns"
end
compose load_pf    values 0.5 0.75 1 1.5 2
compose load_mv    values $heights
compose load_tpeak values $peaks
.endc
.include benches/measure/load.ctl
.control
print load_tpeak_shift_ns load_gain_change_pct
.endc
.end
