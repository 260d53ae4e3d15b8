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
