* ============================================================================
* nukar_ota1.spice  --  folded-cascode OTA for the first shaper stage
* ============================================================================

.subckt nukar_ota1 inp inn out vdd vss vbn
* input pair
* The pair sits in its own p-well in deep nwell with its body on tail. With
* the body at vss, its gate-to-body capacitance returned about 30 fF of in to
* a quiet node, and a sensor returned to vdd then turned supply ripple into
* input charge.
xm1  fold_p inp    tail   tail sky130_fd_pr__nfet_01v8 w=40   l=1   nf=8  ad=5.8    as=7.25   pd=42.32 ps=52.9    $ weak inversion gm, 40 um2 for offset
xm2  fold_n inn    tail   tail sky130_fd_pr__nfet_01v8 w=40   l=1   nf=8  ad=5.8    as=7.25   pd=42.32 ps=52.9    $ matches xm1
xm3  tail   vbn    vss    vss sky130_fd_pr__nfet_01v8 w=7.2  l=2   nf=4  ad=1.044  as=1.566  pd=8.36  ps=12.54   $ 18 uA tail, 3.6x reference

* folding sources
* Each carries half the tail and 3.6 uA for its output branch. The charge
* loop's fast edge draws on v1 within nanoseconds, and a 2.6 uA branch ran dry
* at the 20 fC peak at ss 0 C and 100 nA, which cost 1.3 % of INL.
xm4  fold_p vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=96   l=1   nf=24 ad=13.92  as=15.08  pd=102.96 ps=111.54  $ 12 uA in weak inversion for swing
xm5  fold_n vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=96   l=1   nf=24 ad=13.92  as=15.08  pd=102.96 ps=111.54  $ matches xm4

* cascodes
xm6  mirror vbpc   fold_p vdd sky130_fd_pr__pfet_01v8 w=20   l=0.5 nf=4  ad=2.9    as=4.35   pd=23.2  ps=34.8    $ 3.6 uA, wider than xm7 for xm4's room at ss 0 C
xm7  out    vbpc   fold_n vdd sky130_fd_pr__pfet_01v8 w=14   l=0.5 nf=2  ad=2.03   as=4.06   pd=14.6  ps=29.2    $ narrower, for its own room at the 20 fC peak
xm8  mirror vbnc   src_p  vss sky130_fd_pr__nfet_01v8 w=4    l=0.5 nf=2  ad=0.58   as=1.16   pd=4.58  ps=9.16    $ 3.6 uA, wide for a low V_GS under the mirror
xm9  out    vbnc   src_n  vss sky130_fd_pr__nfet_01v8 w=4    l=0.5 nf=2  ad=0.58   as=1.16   pd=4.58  ps=9.16    $ matches xm8

* output mirror
xm10 src_p  mirror vss    vss sky130_fd_pr__nfet_01v8 w=3    l=2   nf=1  ad=0.87   as=0.87   pd=6.58  ps=6.58    $ 3.6 uA sink, area for offset
xm11 src_n  mirror vss    vss sky130_fd_pr__nfet_01v8 w=3    l=2   nf=1  ad=0.87   as=0.87   pd=6.58  ps=6.58    $ matches xm10

* bias
xm12 vbp    vbn    vss    vss sky130_fd_pr__nfet_01v8 w=1.1  l=2   nf=1  ad=0.319  as=0.319  pd=2.78  ps=2.78    $ 2.5 uA, narrow-width effect allowed for
xm13 vbpx   vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=20   l=1   nf=5  ad=2.9    as=3.48   pd=21.45 ps=25.74   $ 2.5/12 of xm4
xm18 vbp    vbpc   vbpx   vdd sky130_fd_pr__pfet_01v8 w=20   l=0.5 nf=4  ad=2.9    as=4.35   pd=23.2  ps=34.8    $ as xm6, so xm13 sees xm4's vsd
xm16 vbnc   vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=5    l=1   nf=1  ad=1.45   as=1.45   pd=10.58 ps=10.58   $ 0.6 uA for vbnc
xm17 vbnc   vbnc   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ long diode, room for the mirror at ff 0 C

* cascode bias
* xm15 runs at xm7's current density, so the cascodes' V_SG cancels and the
* folding sources keep the drop on xr15. The generator's current makes that
* drop proportional to absolute temperature, as is V_DSAT in weak inversion.
xm14 vbpc   vbn    vss    vss sky130_fd_pr__nfet_01v8 w=0.9  l=4   nf=1  ad=0.261  as=0.261  pd=2.38  ps=2.38    $ 1 uA, wide enough to follow vbn at ss
xm15 vbpd   vbpd   vdd    vdd sky130_fd_pr__pfet_01v8 w=4.5  l=0.5 nf=1  ad=1.305  as=1.305  pd=9.58  ps=9.58    $ density of xm7
xr15 vbpd   vbpc   vss  sky130_fd_pr__res_high_po  w=0.35  l=235                                                $ 0.24 to 0.3 V for the folding sources
.ends nukar_ota1
