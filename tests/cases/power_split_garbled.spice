* ============================================================================
* power_split_garbled.spice  --  a kit device one terminal short
* ============================================================================
vsupply  src  0    1.8
rsupply  src  vdd  1
xamp     in   out  vdd  0  amp

.subckt amp inp outp vp vn
xm1  outp  inp   vn  sky130_fd_pr__nfet_01v8  w=1  l=1
xm2  outp  outp  vp  vp  sky130_fd_pr__pfet_01v8  w=1  l=1
.ends amp
.end
