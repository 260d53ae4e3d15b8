* ============================================================================
* bars_pass_drawable.spice  --  every bar at least 0.5 um
* ============================================================================
.subckt bars_pass a b vss
xr1  a   n1  vss  sky130_fd_pr__res_high_po  w=0.35  l=0.5
xr2  n1  n2  vss  sky130_fd_pr__res_high_po  w=0.35
+ l=104.41
xr3  n2  b   vss  sky130_fd_pr__res_xhigh_po  w=0.69  l=2e1
* xr4  n2  b   vss  sky130_fd_pr__res_high_po  w=0.35  l=0.1
xm1  b   a   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
.ends bars_pass
