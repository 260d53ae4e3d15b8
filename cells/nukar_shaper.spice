* ============================================================================
* nukar_shaper.spice  --  CR-RC2 shaper with static time-constant trim
* ============================================================================
* Trim code 8 is nominal. A trim bit at 0 shorts its segment, and the four
* segments of each trimmed resistor carry 1.25, 2.5, 5 and 10 % of its
* nominal value, so R1, R2, R4 and R5 move together and the stage-2 gain
* R5/(R2+R4) stays at 2 on every code.
*
* OTA1 takes in itself as its reference, with no low-pass. A series resistor
* on in would add its thermal noise current at the input like a second
* feedback resistor, and a pseudo-resistor large enough to be quiet cannot
* settle within the 100 us start-up. With sum following in at every frequency,
* Cpz and Mpz see exactly the voltage across Cf and Mf.

.subckt nukar_shaper in sum shout trim3 trim2 trim1 trim0 vdd vss vbn

xota1   in    sum   v1     vdd  vss  vbn                          nukar_ota1
xfb1    v1    sum   in     vrep  trim3  trim2  trim1  trim0
+       trimb3  trimb2  trimb1  trimb0  vdd  vss                  nukar_shaper_feedback
xpole   v1    pa    trim3  trim2  trim1  trim0
+       trimb3  trimb2  trimb1  trimb0  vdd  vss                  nukar_shaper_pole
xst2    pa    inn   shout  vr2  vrep  trim3  trim2  trim1  trim0
+       trimb3  trimb2  trimb1  trimb0  vdd  vss                  nukar_shaper_output
xota2   vr2   inn   shout  vdd  vss  vbn                          nukar_ota2

* trim inverters
xi3     trim3  trimb3  vdd  vss  nukar_trim_inverter
xi2     trim2  trimb2  vdd  vss  nukar_trim_inverter
xi1     trim1  trimb1  vdd  vss  nukar_trim_inverter
xi0     trim0  trimb0  vdd  vss  nukar_trim_inverter

* wire estimates
cwv1    v1     vss  10f
cwpa    pa     vss  4f
cwout   shout  vss  30f

.ends nukar_shaper

* ----------------------------------------------------------------------------
* Stage 1 feedback: R1 || C1 and the level shift of v1
* ----------------------------------------------------------------------------
.subckt nukar_shaper_feedback v1 sum in vrep trim3 trim2 trim1 trim0
+ trimb3 trimb2 trimb1 trimb0 vdd vss

* R1, 315 kOhm nominal, level-shift tap a third from v1
xr1v   v1    tap   vss  sky130_fd_pr__res_high_po   w=0.35  l=104.41
xr1f   tap   r1n4  vss  sky130_fd_pr__res_high_po   w=0.35  l=178.21
xr1s3  r1n4  r1n3  vss  sky130_fd_pr__res_high_po   w=0.35  l=30.65
xr1s2  r1n3  r1n2  vss  sky130_fd_pr__res_high_po   w=0.35  l=14.84
xr1s1  r1n2  r1n1  vss  sky130_fd_pr__res_high_po   w=0.35  l=6.94
xr1s0  r1n1  sum   vss  sky130_fd_pr__res_high_po   w=0.35  l=2.99
xt1s3  r1n4  r1n3  trim3  trimb3  vdd  vss  nukar_trim_switch
xt1s2  r1n3  r1n2  trim2  trimb2  vdd  vss  nukar_trim_switch
xt1s1  r1n2  r1n1  trim1  trimb1  vdd  vss  nukar_trim_switch
xt1s0  r1n1  sum   trim0  trimb0  vdd  vss  nukar_trim_switch

* C1, about 28 fF as two 55 fF gate capacitors in series
* The common node returns to vss through a diode-connected lvt device, because
* an off device or a bare junction leaves it near threshold long after
* power-up. The diode discharges it within microseconds and then leaves it
* near 0 V with hundreds of MOhm.
xc1v   cm1   v1    cm1  vss  sky130_fd_pr__nfet_01v8_lvt  w=2.72  l=2.72  ad=0.789  as=0.789  pd=6.02  ps=6.02
xc1s   cm1   sum   cm1  vss  sky130_fd_pr__nfet_01v8_lvt  w=2.72  l=2.72  ad=0.789  as=0.789  pd=6.02  ps=6.02
xcm1   cm1   cm1   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* level shift
* The tap takes (V_in - V_GS)/R_a, and R_a equals the v1 side of R1, so v1
* rests at one V_GS of xmls. That tracks the threshold of the C1 devices.
* xmls has its body at its source (deep nwell) so that its replica, with
* source and body at vss, gives the same V_GS.
xmls   lsd   in    lss  lss  sky130_fd_pr__nfet_01v8      w=1     l=8         ad=0.29   as=0.29   pd=2.58  ps=2.58
xra    lss   vss   vss  sky130_fd_pr__res_high_po   w=0.35  l=104.41
xmld   lsd   lsd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2   nf=2  ad=1.74   as=1.74   pd=12.9  ps=12.9
xmlo   tap   lsd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2   nf=2  ad=1.74   as=1.74   pd=12.9  ps=12.9

* replica of v1's rest for stage 2, half the tap current
* Same length as xmls. Its width allows for the reference divider's 0.25 uA.
xmlr   vrep  lsd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2         ad=1.16   as=1.16   pd=8.58  ps=8.58
xmrd   vrep  vrep  vss  vss  sky130_fd_pr__nfet_01v8      w=0.59  l=8         ad=0.171  as=0.171  pd=1.76  ps=1.76

* DC sink at v1 for the tap and stage-2 currents
* OTA1's class-A output can only sink a few uA, so the level-shift current is
* taken back out of v1 here rather than through the amplifier.
xmsk   v1    vsk   vss  vss  sky130_fd_pr__nfet_01v8      w=1     l=6.8       ad=0.29   as=0.29   pd=2.58  ps=2.58
xrsk   vrep  vsk   vss  sky130_fd_pr__res_high_po   w=0.35  l=500.89
xcsk   vss   vsk   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=25    l=20  nf=5  ad=4.35   as=4.35   pd=31.7  ps=31.7

.ends nukar_shaper_feedback

* ----------------------------------------------------------------------------
* RC pole into stage 2
* ----------------------------------------------------------------------------
* With R4 behind it the pole is (R2 || R4) C2.
.subckt nukar_shaper_pole a b trim3 trim2 trim1 trim0
+ trimb3 trimb2 trimb1 trimb0 vdd vss
xr     a     n4    vss  sky130_fd_pr__res_high_po   w=0.35  l=54.14
xrs3   n4    n3    vss  sky130_fd_pr__res_high_po   w=0.35  l=5.16
xrs2   n3    n2    vss  sky130_fd_pr__res_high_po   w=0.35  l=2.10
xrs1   n2    n1    vss  sky130_fd_pr__res_high_po   w=0.35  l=0.57
xrs0   n1    b     vss  sky130_fd_pr__res_high_po   w=0.35  l=-0.20
xts3   n4    n3    trim3  trimb3  vdd  vss  nukar_trim_switch
xts2   n3    n2    trim2  trimb2  vdd  vss  nukar_trim_switch
xts1   n2    n1    trim1  trimb1  vdd  vss  nukar_trim_switch
xts0   n1    b     trim0  trimb0  vdd  vss  nukar_trim_switch
xc     vss   b     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=3.95  l=3.95  ad=1.15  as=1.15  pd=8.48  ps=8.48
.ends nukar_shaper_pole

* ----------------------------------------------------------------------------
* Stage 2 network: inverting gain of 2 with the second pole R5 C5
* ----------------------------------------------------------------------------
.subckt nukar_shaper_output pa inn shout vr2 vrep trim3 trim2 trim1 trim0
+ trimb3 trimb2 trimb1 trimb0 vdd vss

* R4, 61 kOhm nominal
xr4    pa    r4n4  vss  sky130_fd_pr__res_high_po   w=0.35  l=54.14
xr4s3  r4n4  r4n3  vss  sky130_fd_pr__res_high_po   w=0.35  l=5.16
xr4s2  r4n3  r4n2  vss  sky130_fd_pr__res_high_po   w=0.35  l=2.10
xr4s1  r4n2  r4n1  vss  sky130_fd_pr__res_high_po   w=0.35  l=0.57
xr4s0  r4n1  inn   vss  sky130_fd_pr__res_high_po   w=0.35  l=-0.20
xt4s3  r4n4  r4n3  trim3  trimb3  vdd  vss  nukar_trim_switch
xt4s2  r4n3  r4n2  trim2  trimb2  vdd  vss  nukar_trim_switch
xt4s1  r4n2  r4n1  trim1  trimb1  vdd  vss  nukar_trim_switch
xt4s0  r4n1  inn   trim0  trimb0  vdd  vss  nukar_trim_switch

* R5, 246 kOhm nominal
xr5    shout r5n4  vss  sky130_fd_pr__res_high_po   w=0.35  l=221.26
xr5s3  r5n4  r5n3  vss  sky130_fd_pr__res_high_po   w=0.35  l=23.73
xr5s2  r5n3  r5n2  vss  sky130_fd_pr__res_high_po   w=0.35  l=11.38
xr5s1  r5n2  r5n1  vss  sky130_fd_pr__res_high_po   w=0.35  l=5.21
xr5s0  r5n1  inn   vss  sky130_fd_pr__res_high_po   w=0.35  l=2.12
xt5s3  r5n4  r5n3  trim3  trimb3  vdd  vss  nukar_trim_switch
xt5s2  r5n3  r5n2  trim2  trimb2  vdd  vss  nukar_trim_switch
xt5s1  r5n2  r5n1  trim1  trimb1  vdd  vss  nukar_trim_switch
xt5s0  r5n1  inn   trim0  trimb0  vdd  vss  nukar_trim_switch

* C5, about 48 fF as two 96 fF gate capacitors in series, common node as in C1
xc5o   cm5   shout  cm5  vss  sky130_fd_pr__nfet_01v8_lvt  w=3.60  l=3.60  ad=1.04  as=1.04  pd=7.78  ps=7.78
xc5i   cm5   inn    cm5  vss  sky130_fd_pr__nfet_01v8_lvt  w=3.60  l=3.60  ad=1.04  as=1.04  pd=7.78  ps=7.78
xcm5   cm5   cm5    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58

* reference, a filtered divider from vdd to the replica of v1's rest
xrt    vdd   vr2   vss  sky130_fd_pr__res_high_po   w=0.35  l=2407.95
xrb    vr2   vrep  vss  sky130_fd_pr__res_high_po   w=0.35  l=661.49
xcr    vss   vr2   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=15.5  l=15.5  ad=4.5  as=4.5  pd=31.6  ps=31.6

.ends nukar_shaper_output

* ----------------------------------------------------------------------------
* Trim switch and inverter
* ----------------------------------------------------------------------------
* The switch shorts its segment while the bit is 0.
.subckt nukar_trim_switch a b bit bitb vdd vss
xn  a  bitb  b  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xp  a  bit   b  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
.ends nukar_trim_switch

.subckt nukar_trim_inverter a y vdd vss
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
.ends nukar_trim_inverter
