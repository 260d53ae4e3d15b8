* The cells of bench stab_stage1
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

* nukar_csa
.subckt nukar_csa in out vdd vss vbn vbnc vbp
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.6 nf=30 ad=22.5 as=22.5 pd=164 ps=164
xmn fold gn sn vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=14 ad=4.35 as=4.35 pd=34.4 ps=34.4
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
xrs13 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrs14 sn vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xmq nd vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=7.25 as=7.25 pd=51.5 ps=51.5
xmd nd nd dd vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd1 dd dm vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrd2 dm vss vss sky130_fd_pr__res_high_po w=0.35 l=59.26
xrgn nd gn vss sky130_fd_pr__res_high_po w=0.35 l=500.89
xcgn vss gn vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
xrgp vbp vbpf vss sky130_fd_pr__res_high_po w=0.35 l=500.89
xcgp vss vbpf vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
xrgc vbnc vbncf vss sky130_fd_pr__res_high_po w=0.35 l=500.89
xcgc vss vbncf vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
xmc out vbncf fold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xmp out vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=6 ad=8.12 as=8.12 pd=57.8 ps=57.8
.ends nukar_csa

* nukar_feedback
.subckt nukar_feedback in out vref vg vdd vss vbn
xcf in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmf out vg in in sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmr vg vg vref vref sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsa pmir vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa pmir pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb nw pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnw nw nw vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms vg nw vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nukar_feedback

* nukar_pz
.subckt nukar_pz out sum vg
xcp1 sum out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp2 sum out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmp1 out vg sum sum sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp2 out vg sum sum sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends nukar_pz
