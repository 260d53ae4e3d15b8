* The cells of bench scratch
* nukar_bias
.subckt nukar_bias iref vdd vss vbn vbnc vbp vref
xmd iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xnp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=13 as=13 pd=92.6 ps=92.6
xpn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=13 as=13 pd=92.6 ps=92.6
xnn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=13 as=13 pd=92.6 ps=92.6
xnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.6 nf=3 ad=2.9 as=2.9 pd=21.2 ps=21.2
xnr vref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends nukar_bias

* nukar_csa
.subckt nukar_csa in out vdd vss vbn vbnc vbp
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.6 nf=30 ad=22.5 as=22.5 pd=164 ps=164
xmn fold vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=12 ad=3.77 as=3.77 pd=29.8 ps=29.8
xmc out vbnc fold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xmp out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=13 as=13 pd=92.6 ps=92.6
.ends nukar_csa

* nukar_feedback
.subckt nukar_feedback in out vref vg vdd vss vbn
xcf in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmf out vg in in sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmr vg vg vref vref sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xms vg vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends nukar_feedback

* nukar_pz
.subckt nukar_pz out sum vg
xcp1 sum out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp2 sum out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmp1 out vg sum sum sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp2 out vg sum sum sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends nukar_pz
