* nukar_csa
.subckt nukar_csa in out vdd vss vbn vbnc vbp
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.6 nf=30 ad=22.5 as=22.5 pd=164 ps=164
xmn fold vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=12 ad=3.77 as=3.77 pd=29.8 ps=29.8
xmc out vbnc fold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xmp out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=13 as=13 pd=92.6 ps=92.6
.ends nukar_csa
