nukar bar: resistance of a 100 um res_high_po bar
* ============================================================================
* bar.sp  --  one shaper-width poly bar at the corner
* ============================================================================

xbar  top  0  0  sky130_fd_pr__res_high_po  w=0.35  l=100
vbar  top  0  dc 0.1

.control
set num_threads=1
op
let bar_kohm = -0.1/i(vbar)/1e3
print bar_kohm
.endc
.end
