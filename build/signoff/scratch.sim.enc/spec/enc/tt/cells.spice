* The cells of bench enc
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
xm12 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm13 vbpx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xm18 vbp vbpc vbpx vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm14 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm17 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nukar_ota1

* nukar_ota2
.subckt nukar_ota2 inp inn out vdd vss vbn
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xm4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm5 out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends nukar_ota2
