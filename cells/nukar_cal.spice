* ============================================================================
* nukar_cal.spice  --  calibration injection into the channel input
* ============================================================================
* cal_en must change only while cal_in rests at vss, and cal_in must return
* to rest over microseconds. While cal_en is low the hold device keeps the
* plate at cal_in's rest, so a step on the shared cal_in line reaches in only
* through the off switch, and enabling at rest injects nothing.

.subckt nukar_cal in cal_in cal_en vdd vss

* Cinj, gate on in, well, source and drain as the plate
* A pfet_01v8 in accumulation like C1, far above its knee with in at 1.17 to
* 1.65 V. The kit holds the oxide over the corners, and the device measures
* 39.4 to 40.3 fF. It spreads cal_ratio over 2.6 points of the five corners,
* where an lvt NMOS in inversion with its channel as the plate spread it over
* 3.6. Square like C1's devices, since a 4:1 shape spread the same.
xinj   plate   in      plate  plate  sky130_fd_pr__pfet_01v8  w=2.195  l=2.195  ad=0.637  as=0.637  pd=4.97  ps=4.97  $ 40 fF, centres cal_ratio over the corners

* switch and hold
* cal_in stays below 0.5 V, so the NMOS switch has over 1.2 V of drive.
xsw    cal_in  cal_en  plate  vss    sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ least size: 1.3 to 2.9 kOhm, 0.1 ns with Cinj
xhold  plate   cal_enb vss    vss    sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ 1.3 to 2.9 kOhm to vss

* cal_en inverter
xn     cal_enb cal_en  vss    vss    sky130_fd_pr__nfet_01v8  w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42
xp     cal_enb cal_en  vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26  ps=2.26

.ends nukar_cal
