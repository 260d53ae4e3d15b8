* ============================================================================
* nukar_feedback.spice  --  charge loop feedback and its replica
* ============================================================================

.subckt nukar_feedback in out vref vg vdd vss vbn

* feedback capacitor, 206 fF
xcf  in   out  sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* triode feedback device, nwell at in
* W/L sized so that 100 nA flows at V_SD under 150 mV
xmf  out  vg   in    in    sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=8   ad=0.244  as=0.244  pd=2.26  ps=2.26

* replica, diode at the sink current, source at M1's replica
xmr  vg   vg   vref  vref  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=8   ad=0.244  as=0.244  pd=2.26  ps=2.26

* replica sink, about 240 nA from vbn
xms  vg   vbn  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=8   ad=0.122  as=0.122  pd=1.42  ps=1.42

.ends nukar_feedback
