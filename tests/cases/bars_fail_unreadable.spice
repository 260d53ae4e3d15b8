* ============================================================================
* bars_fail_unreadable.spice  --  a bar length that is not a number
* ============================================================================
.subckt bars_unreadable a b vss
xr1  a   n1  vss  sky130_fd_pr__res_high_po  w=0.35  l=54.14
xr2  n1  b   vss  sky130_fd_pr__res_high_po  w=0.35  l={lseg}
.ends bars_unreadable
