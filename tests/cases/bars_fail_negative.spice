* ============================================================================
* bars_fail_negative.spice  --  one bar of negative length
* ============================================================================
.subckt bars_negative a b vss
xr1  a   n1  vss  sky130_fd_pr__res_high_po  w=0.35  l=54.14
xr2  n1  b   vss  sky130_fd_pr__res_high_po  w=0.35  l=-0.20
.ends bars_negative
