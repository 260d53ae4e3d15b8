* ============================================================================
* nukar_bias.spice  --  mirrors, filtered bias lines and input replica
* ============================================================================
* No vbpc port, since the charge amplifier has no PMOS cascode. The RC
* filters and the fold sink's mirror diode sit here, so the drawn core holds
* the signal path alone.

.subckt nukar_bias iref vdd vss vbn vbs vbnc vbp vref

* reference diode, 10 uA from the bench
* The bench reference starts the generator below and sets M1's replica. Every
* current that sets a gm comes from the generator instead.
xmd   iref  iref  vss   vss   sky130_fd_pr__nfet_01v8      w=4    l=2    nf=2  ad=0.87  as=0.87  pd=6.87  ps=6.87

* ----------------------------------------------------------------------------
* Constant-gm generator
* ----------------------------------------------------------------------------
* Both NMOS sides run in weak inversion, so the current is n UT ln(8) / R
* on a 0.35 um res_high_po bar like the shaper's. A weak-inversion gm fed
* from it is ln(8) / R, and the active poles follow the shaping resistors.

* unit diode and the 8 units over the bar
xg1   gn1   gn1   vss   vss   sky130_fd_pr__nfet_01v8      w=20   l=2    nf=4  ad=2.9   as=2.9   pd=22.9  ps=22.9
xg2a  pgm   gn1   gs    vss   sky130_fd_pr__nfet_01v8      w=20   l=2    nf=4  ad=2.9   as=2.9   pd=22.9  ps=22.9
xg2b  pgm   gn1   gs    vss   sky130_fd_pr__nfet_01v8      w=20   l=2    nf=4  ad=2.9   as=2.9   pd=22.9  ps=22.9
xg2c  pgm   gn1   gs    vss   sky130_fd_pr__nfet_01v8      w=20   l=2    nf=4  ad=2.9   as=2.9   pd=22.9  ps=22.9
xg2d  pgm   gn1   gs    vss   sky130_fd_pr__nfet_01v8      w=20   l=2    nf=4  ad=2.9   as=2.9   pd=22.9  ps=22.9
xg2e  pgm   gn1   gs    vss   sky130_fd_pr__nfet_01v8      w=20   l=2    nf=4  ad=2.9   as=2.9   pd=22.9  ps=22.9
xg2f  pgm   gn1   gs    vss   sky130_fd_pr__nfet_01v8      w=20   l=2    nf=4  ad=2.9   as=2.9   pd=22.9  ps=22.9
xg2g  pgm   gn1   gs    vss   sky130_fd_pr__nfet_01v8      w=20   l=2    nf=4  ad=2.9   as=2.9   pd=22.9  ps=22.9
xg2h  pgm   gn1   gs    vss   sky130_fd_pr__nfet_01v8      w=20   l=2    nf=4  ad=2.9   as=2.9   pd=22.9  ps=22.9
xrg   gs    vss   vss   sky130_fd_pr__res_high_po   w=0.35  l=60.5

* PMOS mirror, 1 : 1 and the output to vbg
xgp1  pgm   pgm   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=4          ad=0.58  as=0.58  pd=4.58  ps=4.58
xgp2  gn1   pgm   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=4          ad=0.58  as=0.58  pd=4.58  ps=4.58
xgp3  vbg   pgm   vdd   vdd   sky130_fd_pr__pfet_01v8      w=5    l=4          ad=1.45  as=1.45  pd=10.58 ps=10.58

* output diode at the density of the bench diode
xmg   vbg   vbg   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=2          ad=0.29  as=0.29  pd=2.58  ps=2.58

* start-up
* Pulls pgm down while vbg is below the bench diode's level. Once running,
* vbg and iref sit at the same density and the device is off.
xst   pgm   iref  vbg   vss   sky130_fd_pr__nfet_01v8      w=2    l=1          ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Mirrors
* ----------------------------------------------------------------------------
* vbn through a low-pass, no DC current flows in the resistor
xrvb  vbg   vbn   vss   sky130_fd_pr__res_high_po   w=0.35  l=1002.75
xcvb  vss   vbn   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=25   l=20   nf=5  ad=4.35  as=4.35  pd=31.7  ps=31.7

* PMOS load bias, 2.4 uA into the vbp diode
xnp   vbpd  vbg   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=2          ad=0.29  as=0.29  pd=2.58  ps=2.58
xpd   vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=40   l=4    nf=4  ad=7.25  as=7.25  pd=51.5  ps=51.5

* cascode bias at 1.4 uA, a long diode for V_GS plus the fold headroom
* Its strong-inversion V_GS falls with the generator current at the high
* resistor corner, so it is long enough to leave the fold sink its room there.
xpc   vbncd vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=4    nf=3  ad=4.64  as=4.64  pd=33.2  ps=33.2
xnc   vbncd vbncd vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=18         ad=0.122 as=0.122 pd=1.42  ps=1.42

* fold sink mirror diode, half a unit at 2.4 uA with 38 times the degeneration
xmq   nd    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=40   l=4    nf=4  ad=7.25  as=7.25  pd=51.5  ps=51.5
xmm   nd    nd    dd    vss   sky130_fd_pr__nfet_01v8      w=1    l=2          ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd1  dd    dm    vss   sky130_fd_pr__res_high_po   w=0.35  l=75
xrd2  dm    vss   vss   sky130_fd_pr__res_high_po   w=0.35  l=75

* bias filters, about 80 kHz
xrgn  nd    vbs   vss   sky130_fd_pr__res_high_po   w=0.35  l=500.89
xcgn  vss   vbs   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=25   l=20   nf=5  ad=4.35  as=4.35  pd=31.7  ps=31.7
xrgc  vbncd vbnc  vss   sky130_fd_pr__res_high_po   w=0.35  l=500.89
xcgc  vss   vbnc  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=25   l=20   nf=5  ad=4.35  as=4.35  pd=31.7  ps=31.7

* vbp filter to vdd, pfet in accumulation with its own well on the line
* A PMOS gate filter must return to vdd, or supply ripple becomes signal
* current. An inversion capacitor with its channel at vdd keeps only 1.2 to
* 2.1 pF at the line's V_SG, accumulation 3.5 to 3.8 pF over the corners.
xrgp  vbpd  vbp   vss   sky130_fd_pr__res_high_po   w=0.35  l=500.89
xcgp  vbp   vdd   vbp   vbp   sky130_fd_pr__pfet_01v8      w=27.5 l=20   nf=5  ad=4.79  as=4.79  pd=34.7  ps=34.7

* M1 replica, 2 of M1's fingers at M1's current density
* The sink takes 0.28 uA less than the replica carries, the current that the
* feedback replica draws from vref.
xmr   vref  vref  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.65 nf=2  ad=2.17  as=2.17  pd=15.9  ps=15.9
xnr   vref  iref  vss   vss   sky130_fd_pr__nfet_01v8      w=0.43 l=2          ad=0.125 as=0.125 pd=1.44  ps=1.44

.ends nukar_bias
