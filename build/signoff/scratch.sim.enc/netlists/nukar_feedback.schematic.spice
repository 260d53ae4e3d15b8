* nukar_feedback
.subckt nukar_feedback in out vref vg vdd vss vbn
xcf in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmf out vg in in sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmr vg vg vref vref sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms vg vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends nukar_feedback
