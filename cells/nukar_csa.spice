* ============================================================================
* nukar_csa.spice  --  folded-cascode charge amplifier core
* ============================================================================
* The PMOS cascode of the load is left out, so the port list has no vbpc. At
* ff 70 C only V_SG(M1), about 0.28 V, lies between out and vdd, and a
* cascoded load would not saturate there.

.subckt nukar_csa in out vdd vss vbs vbnc vbp

* input device
* lvt for gate drive at ss 0 C, l=0.6 keeps room for the load at ff 70 C
* 150 um is within 2.5 % of the ENC minimum (300 to 400 um at tt) with half
* the gate capacitance, which keeps the charge loop's rise short.
xm1   fold  in    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=150  l=0.6  nf=30  ad=22.5  as=22.5  pd=164   ps=164

* fold sink, 28 times the mirror diode in nukar_bias (67 uA)
* Source degeneration cuts the sink's noise current to about a quarter of
* M1's, since an undegenerated mirror at this current would dominate ENC.
xmn   fold  vbs   sn    vss  sky130_fd_pr__nfet_01v8      w=28   l=2    nf=14  ad=4.35  as=4.35  pd=34.4  ps=34.4
xrs1  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs2  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs3  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs4  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs5  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs6  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs7  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs8  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs9  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs10 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs11 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs12 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs13 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26
xrs14 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=59.26

* NMOS cascode, 3 uA, short for a high pole at fold
xmc   out   vbnc  fold  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  nf=2   ad=0.87  as=0.87  pd=6.87  ps=6.87

* PMOS load, 3 uA in weak inversion for a low saturation voltage
xmp   out   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=48   l=4    nf=6   ad=8.12  as=8.12  pd=57.8  ps=57.8

.ends nukar_csa
