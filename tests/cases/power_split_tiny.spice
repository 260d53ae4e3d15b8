* ============================================================================
* power_split_tiny.spice  --  made-up netlist with twelve devices on vdd
* ============================================================================
vsupply  src   0     1.8
rsupply  src   vdd   1
iref     vdd   ref   10u
rload    vdd   out   10k
rleak    out   vdd   1meg
cload    vdd   0     1p
xcap     vdd   0     sky130_fd_pr__cap_mim_m3_1  w=10  l=10
xgate    out   vdd   0     0     sky130_fd_pr__nfet_01v8  w=1  l=1
xamp     in    out   ref   vdd   0     amp

.subckt amp inp outp bias vp vn
xm1   outp  inp   tail  vn  sky130_fd_pr__nfet_01v8  w=1  l=1
xm2   outp  outp  vp    vp  sky130_fd_pr__pfet_01v8  w=1  l=1   $ diode load
xm3   tail  bias  vn    vn  sky130_fd_pr__nfet_01v8  w=1  l=1
* a local node named vdd, not the supply
xm4   mid   bias  vdd   vdd sky130_fd_pr__pfet_01v8
+ w=2  l=1
xr1   vp    mid   vn    sky130_fd_pr__res_high_po  w=0.35  l=10
xr2   mid   vp    vn    sky130_fd_pr__res_high_po  w=0.35  l=10
rb    vp    tail  1k
xbuf  mid   vp    vn    buffer
.ends amp

.subckt buffer a vp vn
xp  y  a  vp  vp  sky130_fd_pr__pfet_01v8  w=1  l=0.15
xn  y  a  vn  vn  sky130_fd_pr__nfet_01v8  w=1  l=0.15
xw  y  y  y   vp  sky130_fd_pr__pfet_01v8  w=1  l=0.15
.ends buffer
.end
