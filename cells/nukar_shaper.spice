* ============================================================================
* nukar_shaper.spice  --  CR-RC2 shaper with static time-constant trim
* ============================================================================
* Trim code 8 is nominal and the peaking time falls as the code rises. Each
* step takes 6.25 % of C2 and of C5 off, and about 3 % off R1, so every shaping
* time constant moves with the code. The pulse height rises with R1 and falls
* with C2 and C5 in about that ratio, which holds the 4 fC gain over the code.
* The stage-2 gain R5/(R2+R4) does not move. A bit that is 1 shorts its R1
* segment and takes its C2 and C5 segments out, so only the most significant
* R1 switch is on at code 8.
*
* OTA1 takes in itself as its reference, with no low-pass. A series resistor
* on in would add its thermal noise current at the input like a second
* feedback resistor, and a pseudo-resistor large enough to be quiet cannot
* settle within the 100 us start-up. With sum following in at every frequency,
* Cpz and Mpz see exactly the voltage across Cf and Mf.

.subckt nukar_shaper in sum shout trim3 trim2 trim1 trim0 vdd vss vbn

xota1   in    sum   v1     vdd  vss  vbn                          nukar_ota1
xfb1    v1    sum   in     vrep  trimb3  trimb2  trimb1  trimb0  vdd  vss
+                                                                 nukar_shaper_feedback
xpole   v1    pa    trimb3  trimb2  trimb1  trimb0  vss           nukar_shaper_pole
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
.subckt nukar_shaper_feedback v1 sum in vrep trimb3 trimb2 trimb1 trimb0 vdd vss

* R1, 319 kOhm at code 8, level-shift tap at 0.62 of it from v1
* The tap rests near in, and only V_SG(M1) lies above it at ff 70 C, so it is
* placed where it follows little of v1's swing. xmls and xmrd are long enough
* that v1 keeps its rest with the smaller tap current. The tap's noise reaches
* v1 with R1's v1 side, so a tap further on costs ENC.
xr1v   v1    tap   vss  sky130_fd_pr__res_high_po   w=0.35  l=197.85
xr1f   tap   r1n4  vss  sky130_fd_pr__res_high_po   w=0.35  l=52.34

* R1 trim segments at the sum end
* No DC current flows here at zero leakage, so the code does not move v1's
* rest. The segments are set for a flat 4 fC gain rather than in binary
* steps, because each switch's channel on sum also moves the gain; the
* peaking-time steps come mostly from C2 and C5. Each switch is an lvt PMOS, on while its bit is 1. The one on at
* code 8 adds under 0.4 % to R1 at ss 70 C. Wider switches put their channel
* on sum, which lowers stage 1's feedback factor C1/(C1 + C_sum) and so its
* speed and the pulse height.
xr1s3  r1n4  r1n3  vss  sky130_fd_pr__res_high_po   w=0.35  l=99.20
xr1s2  r1n3  r1n2  vss  sky130_fd_pr__res_high_po   w=0.35  l=46.00
xr1s1  r1n2  r1n1  vss  sky130_fd_pr__res_high_po   w=0.35  l=18.12
xr1s0  r1n1  sum   vss  sky130_fd_pr__res_high_po   w=0.35  l=4.80
xt1s3  r1n4  trimb3  r1n3  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35        ad=1.16  as=1.16  pd=8.58  ps=8.58
xt1s2  r1n3  trimb2  r1n2  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35        ad=1.16  as=1.16  pd=8.58  ps=8.58
xt1s1  r1n2  trimb1  r1n1  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35        ad=1.16  as=1.16  pd=8.58  ps=8.58
xt1s0  r1n1  trimb0  sum   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35        ad=1.16  as=1.16  pd=8.58  ps=8.58

* C1, about 30 fF as two 60 fF gate capacitors in series
* PMOS devices in accumulation, gate on the signal node and well, source and
* drain on the common node. They reach their knee at 0.24 to 0.39 V of
* gate-to-well bias, where an lvt NMOS needs its threshold (0.40 to 0.50 V),
* so v1 can rest low enough for OTA1's output cascode at the 20 fC peak. The
* well leaves no channel-to-substrate capacitance on the common node, which
* lowered the NMOS pair's effective value, so the pair is smaller for the
* same gain. The common node returns to vss through a diode-connected lvt
* device, because an off device or a bare junction leaves it near threshold
* long after power-up. The diode discharges it within microseconds and then
* leaves it near 0 V with hundreds of MOhm.
xc1v   cm1   v1    cm1  cm1  sky130_fd_pr__pfet_01v8      w=2.70  l=2.70  ad=0.783  as=0.783  pd=5.98  ps=5.98
xc1s   cm1   sum   cm1  cm1  sky130_fd_pr__pfet_01v8      w=2.70  l=2.70  ad=0.783  as=0.783  pd=5.98  ps=5.98
xcm1   cm1   cm1   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58

* level shift
* The tap takes (V_in - V_GS)/R_a, and R_a equals the v1 side of R1, so v1
* rests at one V_GS of xmls. xmls is wide for a low V_GS, so v1 rests low
* enough for OTA1's output cascode at the 20 fC peak. C2, whose node follows
* v1, keeps about 125 mV above its overdrive limit at ss 0 C.
* xmls has its body at its source (deep nwell) so that its replica, with
* source and body at vss, gives the same V_GS.
xmls   lsd   in    lss  lss  sky130_fd_pr__nfet_01v8      w=1.1   l=13.0        ad=0.319  as=0.319  pd=2.78  ps=2.78
xra    lss   vss   vss  sky130_fd_pr__res_high_po   w=0.35  l=197.85
* xmld and xmlo are wide for a low saturation voltage, because at ff 70 C
* only about 0.3 V lies between vdd and in.
xmld   lsd   lsd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=96    l=2   nf=24 ad=13.9   as=15.1   pd=103   ps=112
xmlo   tap   lsf   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=96    l=2   nf=24 ad=13.9   as=15.1   pd=103   ps=112

* xmlo's gate through a low-pass, about 80 kHz
* The tap current reaches v1 through the whole of R1's v1 side, so the noise
* of xmls, xra and xmld is filtered off before xmlo copies it. The capacitor
* returns to vdd, xmlo's source, so supply ripple does not become tap current.
* It is a PMOS in accumulation with its gate at vdd and its well on the line,
* sized for 3.7 pF at ff 70 C, where only V_SG(xmld) biases it.
xrlf   lsd   lsf   vss  sky130_fd_pr__res_high_po   w=0.35  l=500.89
xclf   lsf   vdd   lsf  lsf  sky130_fd_pr__pfet_01v8      w=32    l=20  nf=8  ad=4.64   as=5.8    pd=34.3  ps=42.9

* replica of v1's rest for stage 2, half the tap current
* Same length as xmls. Its width allows for the reference divider's current.
xmlr   vrep  lsd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=48    l=2   nf=12 ad=6.96   as=8.12   pd=51.5  ps=60.1
xmrd   vrep  vrep  vss  vss  sky130_fd_pr__nfet_01v8      w=0.65  l=13.0        ad=0.189  as=0.189  pd=1.88  ps=1.88

* DC sink at v1 for the tap and stage-2 currents
* OTA1's class-A output can only sink a few uA, so the level-shift current is
* taken back out of v1 here rather than through the amplifier.
xmsk   v1    vsk   vss  vss  sky130_fd_pr__nfet_01v8      w=1.1   l=11.1       ad=0.319  as=0.319  pd=2.78  ps=2.78
xrsk   vrep  vsk   vss  sky130_fd_pr__res_high_po   w=0.35  l=500.89
xcsk   vss   vsk   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=25    l=20  nf=5  ad=4.35   as=4.35   pd=31.7  ps=31.7

.ends nukar_shaper_feedback

* ----------------------------------------------------------------------------
* RC pole into stage 2
* ----------------------------------------------------------------------------
* With R4 behind it the pole is (R2 || R4) C2. C2 is a pfet_01v8 in
* accumulation with its well at vss, full from 0.7 V on pa. Part of it is
* fixed and the rest comes in binary segments, each with its well switched to
* vss by an NMOS that is on while its bit is 0. A switch adds only R_on times
* its segment's capacitance, under 1 % of the pole. An off segment's well
* floats near vss and follows pa upward, away from its junction's forward bias.
.subckt nukar_shaper_pole a b trimb3 trimb2 trimb1 trimb0 vss
xr     a     b     vss  sky130_fd_pr__res_high_po   w=0.35  l=60.27
xc     vss   b     vss  vss  sky130_fd_pr__pfet_01v8      w=2.925  l=2.925  ad=0.848  as=0.848  pd=6.43  ps=6.43

* C2 trim segments, 6.25 % of C2 at code 8 a step
xc2s3  w2s3  b     w2s3  w2s3  sky130_fd_pr__pfet_01v8    w=2.93  l=2.93  ad=0.85   as=0.85   pd=6.44  ps=6.44
xc2s2  w2s2  b     w2s2  w2s2  sky130_fd_pr__pfet_01v8    w=2.07  l=2.07  ad=0.60   as=0.60   pd=4.72  ps=4.72
xc2s1  w2s1  b     w2s1  w2s1  sky130_fd_pr__pfet_01v8    w=1.47  l=1.47  ad=0.426  as=0.426  pd=3.52  ps=3.52
xc2s0  w2s0  b     w2s0  w2s0  sky130_fd_pr__pfet_01v8    w=1.04  l=1.04  ad=0.302  as=0.302  pd=2.66  ps=2.66
xt2s3  w2s3  trimb3  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
xt2s2  w2s2  trimb2  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
xt2s1  w2s1  trimb1  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
xt2s0  w2s0  trimb0  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
.ends nukar_shaper_pole

* ----------------------------------------------------------------------------
* Stage 2 network: inverting gain of 2 with the second pole R5 C5
* ----------------------------------------------------------------------------
* R4 and R5 are fixed, so the stage-2 gain does not move with the code. The
* trim adds C5 in binary segments, each a series pair like C5 with its own
* common node, switched at inn, where OTA2 holds the voltage still. Each
* switch is an lvt PMOS, on while its bit is 0, and adds only R_on times its
* segment's capacitance. The switches are kept small because capacitance on
* inn lowers stage 2's feedback factor.
.subckt nukar_shaper_output pa inn shout vr2 vrep trim3 trim2 trim1 trim0
+ trimb3 trimb2 trimb1 trimb0 vdd vss

* R4 and R5, 61 and 242 kOhm
xr4    pa    inn   vss  sky130_fd_pr__res_high_po   w=0.35  l=62.70
xr5    shout inn   vss  sky130_fd_pr__res_high_po   w=0.35  l=251.0

* C5, about 24 fF fixed as two 48 fF gate capacitors in series
* Both are pfet_01v8 in accumulation with the well on the common node, full
* from 0.7 V gate to well, so neither shout nor inn is held a threshold above
* vss. Unlike NMOS in inversion they put no gate-to-substrate capacitance on
* inn, which would slow stage 2.
xc5o   cm5   shout  cm5  cm5  sky130_fd_pr__pfet_01v8      w=2.419  l=2.419  ad=0.702  as=0.702  pd=5.42  ps=5.42
xc5i   cm5   inn    cm5  cm5  sky130_fd_pr__pfet_01v8      w=2.419  l=2.419  ad=0.702  as=0.702  pd=5.42  ps=5.42
xcm5   cm5   cm5    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58

* C5 trim segments, 6.25 % of C5 at code 8 a step
xc5o3  c5m3  shout  c5m3  c5m3  sky130_fd_pr__pfet_01v8    w=2.425  l=2.425  ad=0.703  as=0.703  pd=5.43  ps=5.43
xc5i3  c5m3  y5s3   c5m3  c5m3  sky130_fd_pr__pfet_01v8    w=2.425  l=2.425  ad=0.703  as=0.703  pd=5.43  ps=5.43
xcm53  c5m3  c5m3   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
xt5s3  inn   trim3   y5s3  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6  l=0.35  nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16
xc5o2  c5m2  shout  c5m2  c5m2  sky130_fd_pr__pfet_01v8    w=1.715  l=1.715  ad=0.497  as=0.497  pd=4.01  ps=4.01
xc5i2  c5m2  y5s2   c5m2  c5m2  sky130_fd_pr__pfet_01v8    w=1.715  l=1.715  ad=0.497  as=0.497  pd=4.01  ps=4.01
xcm52  c5m2  c5m2   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
xt5s2  inn   trim2   y5s2  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6  l=0.35  nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16
xc5o1  c5m1  shout  c5m1  c5m1  sky130_fd_pr__pfet_01v8    w=1.212  l=1.212  ad=0.351  as=0.351  pd=3.00  ps=3.00
xc5i1  c5m1  y5s1   c5m1  c5m1  sky130_fd_pr__pfet_01v8    w=1.212  l=1.212  ad=0.351  as=0.351  pd=3.00  ps=3.00
xcm51  c5m1  c5m1   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
xt5s1  inn   trim1   y5s1  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6  l=0.35  nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16
xc5o0  c5m0  shout  c5m0  c5m0  sky130_fd_pr__pfet_01v8    w=0.857  l=0.857  ad=0.249  as=0.249  pd=2.29  ps=2.29
xc5i0  c5m0  y5s0   c5m0  c5m0  sky130_fd_pr__pfet_01v8    w=0.857  l=0.857  ad=0.249  as=0.249  pd=2.29  ps=2.29
xcm50  c5m0  c5m0   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42
xt5s0  inn   trim0   y5s0  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6  l=0.35  nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16

* reference, a filtered divider from vdd and the replica of v1's rest to vss
* vr2 takes two thirds of vrep, so shout = 3 vr2 - 2 v1 rests near 0.71 vdd
* plus twice the replica's error and does not follow v1 itself. OTA2's load
* then keeps its room at ss 70 C and the input pair and cascode theirs at the
* 20 fC peak at ff 70 C.
xrt    vdd   vr2   vss  sky130_fd_pr__res_high_po   w=0.35  l=1101.6
xrb    vr2   vrep  vss  sky130_fd_pr__res_high_po   w=0.35  l=392.6
xrg    vr2   vss   vss  sky130_fd_pr__res_high_po   w=0.35  l=2747

* reference filter, split between vss and vdd
* in, sum and v1 follow vdd's ripple, and stage 2 passes v1's to shout with a
* gain of 2. The vdd side puts about a quarter of the ripple on vr2, which
* reaches shout with a gain of 3 and cancels most of it. The split is set for
* the least worst-case gain over 0.1 to 10 MHz: less capacitance to vdd lets
* the 1 MHz ripple through, more adds to it near 4 MHz. A smaller filter in
* the same split lowers the 2 MHz gain at ss 70 C, which the trim's C5
* segments and the calibration cell had raised. The vdd side is a pfet in
* accumulation with its gate at vdd and its well on vr2, about 0.55 V below.
xcr    vss   vr2   vss  vss  sky130_fd_pr__pfet_01v8      w=10.0  l=10.0  ad=2.90  as=2.90  pd=20.58  ps=20.58
xcrv   vr2   vdd   vr2  vr2  sky130_fd_pr__pfet_01v8      w=6.19  l=6.19  ad=1.80  as=1.80  pd=12.96  ps=12.96

.ends nukar_shaper_output

* ----------------------------------------------------------------------------
* Trim inverter
* ----------------------------------------------------------------------------
.subckt nukar_trim_inverter a y vdd vss
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
.ends nukar_trim_inverter
