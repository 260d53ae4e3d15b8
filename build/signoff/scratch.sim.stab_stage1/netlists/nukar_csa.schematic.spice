* nukar_csa
.subckt nukar_csa in out vdd vss vbn vbnc vbp
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.6 nf=30 ad=22.5 as=22.5 pd=164 ps=164
xmn fold gn sn vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=12 ad=3.77 as=3.77 pd=29.8 ps=29.8
xrs1 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs2 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs3 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs4 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs5 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs6 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs7 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs8 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs9 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs10 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs11 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs12 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xmq nd vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=13 as=13 pd=92.6 ps=92.6
xmd nd nd dd vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd dd vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrgn nd gn vss sky130_fd_pr__res_high_po w=0.35 l=500.89
xcgn vss gn vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
xrgp vbp vbpf vss sky130_fd_pr__res_high_po w=0.35 l=500.89
xcgp vss vbpf vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
xrgc vbnc vbncf vss sky130_fd_pr__res_high_po w=0.35 l=500.89
xcgc vss vbncf vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
xmc out vbncf fold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xmp out vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=13 as=13 pd=92.6 ps=92.6
.ends nukar_csa
