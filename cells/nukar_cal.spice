* ============================================================================
* nukar_cal.spice  --  calibration injection into the channel input
* ============================================================================
* cal_in rests at vdd. Before a calibration it falls over microseconds by the
* step wanted, and the fast edge back to vdd injects Cinj times the step into
* in, with the sensor's sign. cal_en changes only while cal_in rests. While
* cal_en is low the hold device keeps the plate at vdd, which in follows, so
* the disabled cell returns no supply ripple to in, a step on the shared
* cal_in line reaches in only through the off switch, and enabling at rest
* injects nothing.

.subckt nukar_cal in cal_in cal_en vdd vss

* Cinj, about 40 fF as two 80 fF gate capacitors in series
* The same structure as C1, so that Cinj/C1 holds over process: pfet_01v8 in
* accumulation, gates on in and on the plate, wells on a common node that a
* diode-connected lvt device holds near vss. Both sit over 1.1 V above the
* common node, far above their knee, at every corner.
xina   cmi    in      cmi    cmi    sky130_fd_pr__pfet_01v8      w=3.10   l=3.10   ad=0.899  as=0.899  pd=6.78  ps=6.78
xinb   cmi    plate   cmi    cmi    sky130_fd_pr__pfet_01v8      w=3.10   l=3.10   ad=0.899  as=0.899  pd=6.78  ps=6.78
xcmi   cmi    cmi     vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.5    ad=0.29   as=0.29   pd=2.58  ps=2.58

* switch and hold
* cal_in stays within 0.5 V of vdd, so PMOS devices have full drive. About
* 4 kOhm each, which settles the plate within a nanosecond.
xsw    plate  cal_enb cal_in  vdd    sky130_fd_pr__pfet_01v8      w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26  ps=2.26
xhold  plate  cal_en  vdd     vdd    sky130_fd_pr__pfet_01v8      w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26  ps=2.26

* cal_en inverter
xn     cal_enb cal_en vss     vss    sky130_fd_pr__nfet_01v8      w=0.42   l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42
xp     cal_enb cal_en vdd     vdd    sky130_fd_pr__pfet_01v8      w=0.84   l=0.15   ad=0.244  as=0.244  pd=2.26  ps=2.26

.ends nukar_cal
