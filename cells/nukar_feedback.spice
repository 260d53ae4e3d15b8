* ============================================================================
* nukar_feedback.spice  --  charge loop feedback and its replica
* ============================================================================

.subckt nukar_feedback in fbout vref vg vdd vss vbn

* feedback capacitor, 206 fF
xcf  in    fbout  sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* triode feedback device, nwell at in
* W/L sized so that 100 nA flows at V_SD under 150 mV
xmf  fbout vg    in    in    sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=8   ad=0.244  as=0.244  pd=2.26  ps=2.26

* replica, diode at the sink current, source at M1's replica
xmr  vg   vg   vref  vref  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=8   ad=0.244  as=0.244  pd=2.26  ps=2.26

* replica sink, about 270 nA
* A mirror straight from vbn would saturate only above 0.2 V at ss 0 C, where
* vg is 0.2 V, so the current is copied into a weak-inversion diode first.
xmsa  pmir vbn  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=8   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmpa  pmir pmir vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=4   ad=0.29   as=0.29   pd=2.58  ps=2.58
xmpb  nw   pmir vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1     l=4   ad=0.29   as=0.29   pd=2.58  ps=2.58
xmnw  nw   nw   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4   ad=1.16   as=1.16   pd=8.58  ps=8.58
xms   vg   nw   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=4   ad=1.16   as=1.16   pd=8.58  ps=8.58

.ends nukar_feedback
