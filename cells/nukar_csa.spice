* ============================================================================
* nukar_csa.spice  --  folded-cascode charge amplifier core
* ============================================================================
* The PMOS cascode of the load is left out, so the port list has no vbpc. At
* ff 70 C only V_SG(M1), about 0.24 V, lies between out and vdd, and a
* cascoded load would not saturate there.

.subckt nukar_csa in out vdd vss vbs vbnc vbp

* input device, 83 uA
* lvt for gate drive at ss 0 C. The charge loop's rise, and with it the gain's
* dependence on the sensor capacitance, goes as 1/gm, so M1 runs near weak
* inversion (gm/I_D about 15.5 /V at tt). Wider devices gain little gm for
* much more gate capacitance, and they lower V_SG(M1), which is the load's
* room at ff 70 C. l=0.65 rather than 0.6 keeps that room above 100 mV.
xm1   fold  in    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=600  l=0.65 nf=120 ad=90    as=90    pd=656   ps=656

* fold sink, 38 times the mirror diode in nukar_bias (91 uA)
* Source degeneration cuts the sink's noise current well below M1's, since an
* undegenerated mirror at this current would dominate ENC. The bars drop about
* 0.36 V, as much as the sink's room at ss 0 C allows.
xmn   fold  vbs   sn    vss  sky130_fd_pr__nfet_01v8      w=38   l=2    nf=19  ad=5.9   as=5.9   pd=46.7  ps=46.7
xrs1  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs2  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs3  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs4  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs5  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs6  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs7  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs8  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs9  sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs10 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs11 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs12 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs13 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs14 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs15 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs16 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs17 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs18 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75
xrs19 sn    vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=75

* NMOS cascode, 8.4 uA
* M1's drain puts about half a picofarad on fold. At the first cut's 3 uA the
* cascode's gm placed that pole near the loop's crossover, and it slowed the
* rise as much as M1's gm did.
xmc   out   vbnc  fold  vss  sky130_fd_pr__nfet_01v8_lvt  w=12   l=0.5  nf=6   ad=2.61  as=2.61  pd=20.6  ps=20.6

* PMOS load, 8.4 uA in weak inversion for a low saturation voltage
xmp   out   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=144  l=4    nf=18  ad=24.4  as=24.4  pd=173.4  ps=173.4

.ends nukar_csa
