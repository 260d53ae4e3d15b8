* ============================================================================
* nukar_sensor.spice  --  microstrip sensor with leakage and signal
* ============================================================================
* The signal is a current pulse of signal_width with signal_edge ramps, 5 ns
* and 0.5 ns unless a bench sets them, so the charge's centroid lies 2.75 ns
* after tsig. The leakage's 2qI shot noise comes from a resistor held at
* 27 C whose noise current is copied into in, since ngspice current sources
* are noiseless. sensor_return = 1 returns the sensor's capacitance to vdd,
* the rail of M1's source, and 0 returns it to ground.

.param ileak = 0
.param qsig  = 4f
.param tsig  = 1u
.param sensor_cap = 3p
.param sensor_return = 0
.param signal_ac = 0
.param signal_width = 5n  signal_edge = 0.5n

* sensor
csensor  in  0    {max(sensor_cap*(1-sensor_return), 1e-18)}
creturn  in  vdd  {max(sensor_cap*sensor_return, 1e-18)}
ileak    0   in  {ileak}
isignal  0   in  pwl(0 0 {tsig} 0 {tsig+signal_edge} {qsig/signal_width}
+                    {tsig+signal_width} {qsig/signal_width} {tsig+signal_width+signal_edge} 0)
+                ac {signal_ac}

* leakage shot noise, 2qI from a 27 C resistor
.param rshot = {2*1.380649e-23*300.15/(1.602176634e-19*max(ileak,1e-15))}
rshot    shot_node  0  {rshot}  temp=27
vshot    shot_node  0  0
fshot    0  in  vshot  1
