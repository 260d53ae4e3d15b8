* ============================================================================
* bars_fail_missing.spice  --  a bar with no length
* ============================================================================
.subckt bars_missing a b vss
xr1  a   b   vss  sky130_fd_pr__res_high_po  w=0.35
.ends bars_missing
