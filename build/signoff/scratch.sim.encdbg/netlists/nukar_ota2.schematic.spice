* nukar_ota2
.subckt nukar_ota2 inp inn out vdd vss vbn
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm2a d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm2b d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm2c d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm2d d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm2e d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm2f d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm2g d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xm3 ctl vbc d1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm4 out vbc d2 vss sky130_fd_pr__nfet_01v8_lvt w=84 l=1 nf=14 ad=12.18 as=13.92 pd=88.06 ps=100.64
xm5 tail ctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 pout vbp vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
xm7 out vbpc pout vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
xm8 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm9 ctl vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm10 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 vbpx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm12 vbp vbpc vbpx vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm13 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm16 vbc vbc tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nukar_ota2
