* ============================================================================
* bars_fail_short.spice  --  one bar of 0.3 um
* ============================================================================
.subckt bars_short a b vss
xr1  a   n1  vss  sky130_fd_pr__res_high_po  w=0.35  l=54.14
xr2  n1  b   vss  sky130_fd_pr__res_high_po  w=0.35  l=0.3
.ends bars_short
