* nukar_ota1
.subckt nukar_ota1 inp inn out vdd vss vbn
xm1 fold_p inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm2 fold_n inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54
xm4 fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=1 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96
xm5 fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=1 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96
xm6 mirror vbpc fold_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm7 out vbpc fold_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm8 mirror vbnc src_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 out vbnc src_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 src_p mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 src_n mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm13 vbpx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=3.48 pd=21.45 ps=25.74
xm18 vbp vbpc vbpx vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
xm14 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm17 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nukar_ota1
