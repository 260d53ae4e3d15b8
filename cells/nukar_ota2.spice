* ============================================================================
* nukar_ota2.spice  --  class-AB telescopic OTA for the second shaper stage
* ============================================================================

.subckt nukar_ota2 inp inn out vdd vss vbn
* input pair
* xm2 is written as seven copies of xm1 because the corner models shift vgs
* with the finger count, which would show as a systematic offset. The pair is
* standard-threshold so that tail sits low enough for xm4 and xm2 at the
* 20 fC peak at ff 70 C.
xm1  ctl  inp  tail vss sky130_fd_pr__nfet_01v8     w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ 4.6 uA replica, one unit of xm2
xm2a d2   inn  tail vss sky130_fd_pr__nfet_01v8     w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ 31 uA in 7 units, small gate
xm2b d2   inn  tail vss sky130_fd_pr__nfet_01v8     w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1
xm2c d2   inn  tail vss sky130_fd_pr__nfet_01v8     w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1
xm2d d2   inn  tail vss sky130_fd_pr__nfet_01v8     w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1
xm2e d2   inn  tail vss sky130_fd_pr__nfet_01v8     w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1
xm2f d2   inn  tail vss sky130_fd_pr__nfet_01v8     w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1
xm2g d2   inn  tail vss sky130_fd_pr__nfet_01v8     w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1

* cascode
xm4  out  vbc  d2   vss sky130_fd_pr__nfet_01v8_lvt w=168  l=1    nf=28 ad=24.36  as=26.1   pd=176.12 ps=188.7   $ wide for a low vdsat at the 20 fC peak

* tail servo
* xm1 and xm5 form a flipped follower that holds tail one vgs below inp, so
* xm2 sees a low source impedance and can sink well beyond its bias. xm1
* drives ctl directly. A cascode there needs ctl - tail of about 0.38 V,
* which xm5's gate drive cannot give at ff 70 C.
xm5  tail ctl  vss  vss sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58   $ wide, so tail clears it at ss 0 C

* load
* Fingers of 30 um keep xm6 and xm7 near weak inversion for the least
* saturation voltage between vdd and shout's rest.
xm6  pout vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=420  l=1    nf=14 ad=60.9   as=69.6   pd=424.1  ps=484.6   $ 32 uA, long for output resistance
xm7  out  vbpc pout vdd sky130_fd_pr__pfet_01v8     w=420  l=1    nf=14 ad=60.9   as=69.6   pd=424.1  ps=484.6   $ matches xm6
xm8  p1   vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=60   l=1    nf=2  ad=8.7    as=17.4   pd=60.58  ps=121.2   $ 4.6 uA, 2 fingers of xm6
xm9  ctl  vbpc p1   vdd sky130_fd_pr__pfet_01v8     w=60   l=1    nf=2  ad=8.7    as=17.4   pd=60.58  ps=121.2   $ 2 fingers of xm7

* bias
xm10 vbp  vbn  vss  vss sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 2.3 uA, half the reference width
xm11 vbpx vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=30   l=1    nf=1  ad=8.7    as=8.7    pd=60.58  ps=60.58   $ one finger of xm6
xm12 vbp  vbpc vbpx vdd sky130_fd_pr__pfet_01v8     w=30   l=1    nf=1  ad=8.7    as=8.7    pd=60.58  ps=60.58   $ one finger of xm7
xm13 vbpc vbn  vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ 1 uA
xm14 vbpc vbpc vbps vdd sky130_fd_pr__pfet_01v8     w=1    l=1.85 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ near weak inversion, tracks xm7 over temperature
xrpc vdd  vbps vss  sky130_fd_pr__res_high_po       w=0.35 l=60                                                  $ 45 mV more for xm6
xm15 vbc  vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=12   l=1    nf=1  ad=3.48   as=3.48   pd=24.58  ps=24.58   $ 1 uA
xm16 vbc  vbc  tail vss sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ long diode sets xm2 vds
.ends nukar_ota2
