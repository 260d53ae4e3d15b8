* nukar_bias
.subckt nukar_bias iref vdd vss vbn vbnc vbp vref
xmd iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xrvb iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=1002.75
xcvb vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
xnp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=7.25 as=7.25 pd=51.5 ps=51.5
xpc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=3 ad=4.64 as=4.64 pd=33.2 ps=33.2
xnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmr vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 nf=2 ad=2.17 as=2.17 pd=15.9 ps=15.9
xnr vref iref vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=2 ad=0.458 as=0.458 pd=3.74 ps=3.74
.ends nukar_bias
