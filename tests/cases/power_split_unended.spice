* ============================================================================
* power_split_unended.spice  --  a subcircuit without its .ends
* ============================================================================
vsupply  src  0    1.8
rsupply  src  vdd  1
xamp     in   out  vdd  0  amp

.subckt amp inp outp vp vn
xm2  outp  outp  vp  vp  sky130_fd_pr__pfet_01v8  w=1  l=1
.end
