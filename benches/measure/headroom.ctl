* ============================================================================
* headroom.ctl  --  least V_DS - V_DSAT of each device group
* ============================================================================
* The deck has included headroom_devices.ctl and has just run an analysis
* that saved vds and vdsat of every listed device. Leaves headroom_low, one
* entry a group, in V, over every point of that analysis.

.control
let headroom_low = vector(headroom_groups)*0 + 1e3
let headroom_index = vector(headroom_groups)
let headroom_count = 0
foreach device $headroom_devices
  let device_low = vecmin(abs(@{$device}[vds]) - abs(@{$device}[vdsat]))
  let device_group = headroom_group[headroom_count]
  let excess = headroom_low - device_low
  let headroom_low = headroom_low - (headroom_index eq device_group)*(excess + abs(excess))/2
  let headroom_count = headroom_count + 1
end
.endc
