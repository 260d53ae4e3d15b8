* ============================================================================
* nukar_bias.spice  --  mirrors, filtered bias lines and input replica
* ============================================================================
* No vbpc port, since the charge amplifier has no PMOS cascode. The RC
* filters and the fold sink's mirror diode sit here, so the drawn core holds
* the signal path alone.

.subckt nukar_bias iref vdd vss vbn vbs vbnc vbp vref

* reference diode, 2.5 uA from the bench
* The bench reference only starts the generator below. Every current in the
* channel, M1's replica included, comes from the generator.
xmd   iref  iref  vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=2          ad=0.29  as=0.29  pd=2.58  ps=2.58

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

* PMOS load bias, 0.6 uA into the vbp diode
* xnp copies the generator's unit diode rather than vbg. A vbg device below
* 1 um wide falls in the kit's narrow-width bin, whose ratio to xmg moves by
* up to 13 % across the corners.
xnp   vbpd  gn1   vss   vss   sky130_fd_pr__nfet_01v8      w=9.5  l=2    nf=2  ad=1.38  as=1.38  pd=10.9  ps=10.9
xpd   vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=10   l=4          ad=2.9   as=2.9   pd=20.58 ps=20.58

* cascode bias at 1.4 uA, a long diode for V_GS plus the fold headroom
* Its strong-inversion V_GS falls with the generator current at the high
* resistor corner, so it is long enough to leave the fold sink its room there.
xpc   vbncd vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=4    nf=3  ad=4.64  as=4.64  pd=33.2  ps=33.2
xnc   vbncd vbncd vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=18         ad=0.122 as=0.122 pd=1.42  ps=1.42

* fold sink mirror diode, an eighth of a sink unit at 0.6 uA
* l=8 rather than a narrower device, for the same narrow-width bin. The
* longer device loses about 1.5 % of the sink's ratio, which the last bar's
* extra 15 um puts back.
xmq   nd    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=10   l=4          ad=2.9   as=2.9   pd=20.58 ps=20.58
xmm   nd    nd    dd    vss   sky130_fd_pr__nfet_01v8      w=1    l=8          ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd1  dd    dm1   vss   sky130_fd_pr__res_high_po   w=0.35  l=75
xrd2  dm1   dm2   vss   sky130_fd_pr__res_high_po   w=0.35  l=75
xrd3  dm2   dm3   vss   sky130_fd_pr__res_high_po   w=0.35  l=75
xrd4  dm3   dm4   vss   sky130_fd_pr__res_high_po   w=0.35  l=75
xrd5  dm4   dm5   vss   sky130_fd_pr__res_high_po   w=0.35  l=75
xrd6  dm5   dm6   vss   sky130_fd_pr__res_high_po   w=0.35  l=75
xrd7  dm6   dm7   vss   sky130_fd_pr__res_high_po   w=0.35  l=75
xrd8  dm7   vss   vss   sky130_fd_pr__res_high_po   w=0.35  l=90

* ----------------------------------------------------------------------------
* Bias filters, about 80 kHz
* ----------------------------------------------------------------------------
* fold sink gate to vss
xrgn  nd    vbs   vss   sky130_fd_pr__res_high_po   w=0.35  l=500.89
xcgn  vss   vbs   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=25   l=20   nf=5  ad=4.35  as=4.35  pd=31.7  ps=31.7

* vbp to vdd, pfet in accumulation with its own well on the line
* A PMOS gate filter must return to vdd, or supply ripple becomes signal
* current. An inversion capacitor with its channel at vdd keeps only 1.2 to
* 2.1 pF at the line's V_SG, this one 3.8 to 4.2 pF over the corners.
xrgp  vbpd  vbp   vss   sky130_fd_pr__res_high_po   w=0.35  l=500.89
xcgp  vbp   vdd   vbp   vbp   sky130_fd_pr__pfet_01v8      w=27.5 l=20   nf=5  ad=4.79  as=4.79  pd=34.7  ps=34.7

* vbnc to vdd as well, although it is an NMOS gate
* The cascode then holds fold on vdd's ripple, so M1's gate-drain capacitance
* and output conductance draw no ripple charge from in. The same device keeps
* 3.0 to 4.2 pF at vbnc, the least at ss 70 C, where vbnc sits 0.22 V below
* vdd.
xrgc  vbncd vbnc  vss   sky130_fd_pr__res_high_po   w=0.35  l=500.89
xcgc  vbnc  vdd   vbnc  vbnc  sky130_fd_pr__pfet_01v8      w=27.5 l=20   nf=5  ad=4.79  as=4.79  pd=34.7  ps=34.7

* M1 replica, one of M1's fingers at M1's current density
* The sink copies the generator's unit diode, as M1's own current follows the
* generator, so the density tracks M1 over the corners. It takes 0.28 uA less
* than the replica carries, the current that the feedback replica draws from
* vref.
xmr   vref  vref  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=5    l=0.65       ad=1.45  as=1.45  pd=10.58 ps=10.58
xnr   vref  gn1   vss   vss   sky130_fd_pr__nfet_01v8      w=7    l=2    nf=2  ad=1.02  as=1.02  pd=8.0   ps=8.0

.ends nukar_bias
