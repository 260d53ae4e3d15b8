* nukar_ota2
.subckt nukar_ota2 inp inn out vdd vss vbn
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xm4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm5 out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends nukar_ota2
