* ============================================================================
* nukar_ota2.spice  --  class-AB telescopic OTA for the second shaper stage
* ============================================================================

.subckt nukar_ota2 inp inn out vdd vss vbn
* input pair
* xm2 is written as seven copies of xm1 because the corner models shift vgs
* with the finger count, which would show as a systematic offset.
xm1  d1   inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ 4.6 uA replica, one unit of xm2
xm2a d2   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ 31 uA in 7 units, small gate
xm2b d2   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1
xm2c d2   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1
xm2d d2   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1
xm2e d2   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1
xm2f d2   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1
xm2g d2   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.25 nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16    $ matches xm1

* cascodes
xm3  ctl  vbc  d1   vss sky130_fd_pr__nfet_01v8_lvt w=12   l=1    nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16   $ 2 fingers of xm4, equal vds
xm4  out  vbc  d2   vss sky130_fd_pr__nfet_01v8_lvt w=84   l=1    nf=14 ad=12.18  as=13.92  pd=88.06  ps=100.64  $ wide and long for gain at low vds

* tail servo
* xm1, xm3 and xm5 form a flipped follower that holds tail one vgs below inp,
* so xm2 sees a low source impedance and can sink well beyond its bias.
xm5  tail ctl  vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ narrow, so ctl clears xm3

* load
xm6  pout vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=140  l=1    nf=14 ad=20.3   as=23.2   pd=144.06 ps=164.64  $ 32 uA, long for output resistance
xm7  out  vbpc pout vdd sky130_fd_pr__pfet_01v8     w=140  l=1    nf=14 ad=20.3   as=23.2   pd=144.06 ps=164.64  $ wide for low vsd at the top
xm8  p1   vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=20   l=1    nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16   $ 4.6 uA, 2 fingers of xm6
xm9  ctl  vbpc p1   vdd sky130_fd_pr__pfet_01v8     w=20   l=1    nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16   $ 2 fingers of xm7

* bias
xm10 vbp  vbn  vss  vss sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 2.3 uA, half the reference width
xm11 vbpx vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=10   l=1    nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58   $ one finger of xm6
xm12 vbp  vbpc vbpx vdd sky130_fd_pr__pfet_01v8     w=10   l=1    nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58   $ one finger of xm7
xm13 vbpc vbn  vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ 1 uA
xm14 vbpc vbpc vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=2    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ weak diode sets xm6 vsd
xm15 vbc  vbp  vdd  vdd sky130_fd_pr__pfet_01v8     w=4    l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ 1.2 uA
xm16 vbc  vbc  tail vss sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ diode sets xm2 vds
.ends nukar_ota2
