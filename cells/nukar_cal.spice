* ============================================================================
* nukar_cal.spice  --  calibration injection into the channel input
* ============================================================================
* First cut: sizes to be set by the calibration bench.
* A step of dV on cal_in injects Cinj dV into in while cal_en is high. Cinj
* is of the same gate oxide as C1, so that Cinj/C1, and with it the
* calibration, holds over process. While cal_en is low, the hold device keeps
* Cinj's lower plate at vss, which is cal_in's rest, so a step on the shared
* cal_in line does not reach in, and enabling at rest injects nothing.

.subckt nukar_cal in cal_in cal_en vdd vss

* Cinj, about 40 fF so that 100 mV injects 4 fC
* lvt NMOS, gate on in, channel the switched plate: in rests 1.2 to 1.5 V,
* so the channel is inverted for plate steps up to 0.5 V.
xinj   plate  in     plate  vss  sky130_fd_pr__nfet_01v8_lvt  w=2.2   l=2.2   ad=0.638  as=0.638  pd=5.38  ps=5.38

* series switch, on while cal_en is high; cal_in stays below 0.5 V, so an
* NMOS has more than 1.2 V of drive
xsw    cal_in cal_en plate  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* hold device, on while cal_en is low
xhold  plate  cal_enb vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* cal_en inverter
xn     cal_enb  cal_en  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp     cal_enb  cal_en  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

.ends nukar_cal
