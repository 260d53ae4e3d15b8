* ============================================================================
* nukar_shaper.spice  --  CR-RC2 shaper with static time-constant trim
* ============================================================================
* Trim code 8 is nominal. The code sets R4 and R5 together, so the stage-2
* gain R5/(R2+R4) stays at 2 and the 4 fC gain holds over the code. R1 is not
* trimmed, because with the charge loop's rise the pulse height follows
* R1 C1 almost in proportion.
*
* OTA1 takes in itself as its reference, with no low-pass. A series resistor
* on in would add its thermal noise current at the input like a second
* feedback resistor, and a pseudo-resistor large enough to be quiet cannot
* settle within the 100 us start-up. With sum following in at every frequency,
* Cpz and Mpz see exactly the voltage across Cf and Mf.

.subckt nukar_shaper in sum shout trim3 trim2 trim1 trim0 vdd vss vbn

xota1   in    sum   v1     vdd  vss  vbn                          nukar_ota1
xfb1    v1    sum   in     vrep  vdd  vss                         nukar_shaper_feedback
xpole   v1    pa    vss                                           nukar_shaper_pole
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
.subckt nukar_shaper_feedback v1 sum in vrep vdd vss

* R1, 319 kOhm, level-shift tap at 0.62 of it from v1
* The tap rests near in, and only V_SG(M1) lies above it at ff 70 C, so it is
* placed where it follows little of v1's swing. xmls and xmrd are long enough
* that v1 keeps its rest with the smaller tap current. The tap's noise reaches
* v1 with R1's v1 side, so a tap further on costs ENC.
xr1v   v1    tap   vss  sky130_fd_pr__res_high_po   w=0.35  l=197.85
xr1f   tap   sum   vss  sky130_fd_pr__res_high_po   w=0.35  l=121.26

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
* accumulation with its well at vss, full from 0.7 V on pa.
.subckt nukar_shaper_pole a b vss
xr     a     b     vss  sky130_fd_pr__res_high_po   w=0.35  l=60.27
xc     vss   b     vss  vss  sky130_fd_pr__pfet_01v8      w=4.15  l=4.15  ad=1.20  as=1.20  pd=8.88  ps=8.88
.ends nukar_shaper_pole

* ----------------------------------------------------------------------------
* Stage 2 network: inverting gain of 2 with the second pole R5 C5
* ----------------------------------------------------------------------------
* The trim segments of R4 and R5 sit at inn, where OTA2 holds the voltage
* still, so the switches carry no signal swing. R4 alone takes the code for
* R2 + R4, and the pole (R2 || R4) C2 follows it to within 1 %.
*
* Each switch is a PMOS with its gate on the bit, on while the bit is 0,
* built of 0.42 um fingers in proportion to its segment's conductance. Its
* on-resistance is then about 0.6 of its segment's at tt, every step keeps
* its binary weight, and what the switches leave is nearly the same share of
* R4 and of R5 at every code and corner. A step is about 1 % of the stage-2
* time constants, so the segments are 1.7 to 13.5 % of R5 and 3.4 to 27.5 %
* of R4. R4's segments are 3 % below an exact match to R5's, which holds the
* 4 fC gain over the code against the drift of the pulse shape. The switches
* are kept small because capacitance on inn lowers stage 2's feedback factor.
* Each switch has a dummy of its own size on the trimb line at its inn-side
* node, whose channel appears when the switch's channel goes, so the
* capacitance at inn is the same at every code.
.subckt nukar_shaper_output pa inn shout vr2 vrep trim3 trim2 trim1 trim0
+ trimb3 trimb2 trimb1 trimb0 vdd vss

* R4, 61 kOhm at code 8 with its switches
xr4    pa    r4n4  vss  sky130_fd_pr__res_high_po   w=0.35  l=43.40
xr4s3  r4n4  r4n3  vss  sky130_fd_pr__res_high_po   w=0.35  l=15.10
xr4s2  r4n3  r4n2  vss  sky130_fd_pr__res_high_po   w=0.35  l=7.09
xr4s1  r4n2  r4n1  vss  sky130_fd_pr__res_high_po   w=0.35  l=3.09
xr4s0  r4n1  inn   vss  sky130_fd_pr__res_high_po   w=0.35  l=1.08
xt4s3  r4n4  trim3   r4n3  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=2   ad=0.122  as=0.244  pd=1.42   ps=2.84
xt4s2  r4n3  trim2   r4n2  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=4   ad=0.244  as=0.365  pd=2.84   ps=4.26
xt4s1  r4n2  trim1   r4n1  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  nf=8   ad=0.487  as=0.609  pd=5.68   ps=7.10
xt4s0  r4n1  trim0   inn   vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.15  nf=16  ad=0.974  as=1.096  pd=11.36  ps=12.78
xd4s3  r4n3  trimb3  r4n3  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=2   ad=0.122  as=0.244  pd=1.42   ps=2.84
xd4s2  r4n2  trimb2  r4n2  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=4   ad=0.244  as=0.365  pd=2.84   ps=4.26
xd4s1  r4n1  trimb1  r4n1  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  nf=8   ad=0.487  as=0.609  pd=5.68   ps=7.10
xd4s0  inn   trimb0  inn   vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.15  nf=16  ad=0.974  as=1.096  pd=11.36  ps=12.78

* R5, 242 kOhm at code 8 with its switches
xr5    shout r5n4  vss  sky130_fd_pr__res_high_po   w=0.35  l=209.47
xr5s3  r5n4  r5n3  vss  sky130_fd_pr__res_high_po   w=0.35  l=31.87
xr5s2  r5n3  r5n2  vss  sky130_fd_pr__res_high_po   w=0.35  l=15.45
xr5s1  r5n2  r5n1  vss  sky130_fd_pr__res_high_po   w=0.35  l=7.24
xr5s0  r5n1  inn   vss  sky130_fd_pr__res_high_po   w=0.35  l=3.14
xt5s3  r5n4  trim3   r5n3  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
xt5s2  r5n3  trim2   r5n2  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=2   ad=0.122  as=0.244  pd=1.42   ps=2.84
xt5s1  r5n2  trim1   r5n1  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=4   ad=0.244  as=0.365  pd=2.84   ps=4.26
xt5s0  r5n1  trim0   inn   vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  nf=8   ad=0.487  as=0.609  pd=5.68   ps=7.10
xd5s3  r5n3  trimb3  r5n3  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42
xd5s2  r5n2  trimb2  r5n2  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=2   ad=0.122  as=0.244  pd=1.42   ps=2.84
xd5s1  r5n1  trimb1  r5n1  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=4   ad=0.244  as=0.365  pd=2.84   ps=4.26
xd5s0  inn   trimb0  inn   vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  nf=8   ad=0.487  as=0.609  pd=5.68   ps=7.10

* C5, about 48 fF as two 97 fF gate capacitors in series, common node as in C1
* Both are pfet_01v8 in accumulation with the well on the common node, full
* from 0.7 V gate to well, so neither shout nor inn is held a threshold above
* vss. Unlike NMOS in inversion they put no gate-to-substrate capacitance on
* inn, which would slow stage 2.
xc5o   cm5   shout  cm5  cm5  sky130_fd_pr__pfet_01v8      w=3.43  l=3.43  ad=0.99   as=0.99   pd=7.44  ps=7.44
xc5i   cm5   inn    cm5  cm5  sky130_fd_pr__pfet_01v8      w=3.43  l=3.43  ad=0.99   as=0.99   pd=7.44  ps=7.44
xcm5   cm5   cm5    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58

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
* the 1 MHz ripple through, more adds to it near 4 MHz. The vdd side is a pfet
* in accumulation with its gate at vdd and its well on vr2, about 0.55 V below.
xcr    vss   vr2   vss  vss  sky130_fd_pr__pfet_01v8      w=12.6  l=12.6  ad=3.65  as=3.65  pd=25.8   ps=25.8
xcrv   vr2   vdd   vr2  vr2  sky130_fd_pr__pfet_01v8      w=7.8   l=7.8   ad=2.26  as=2.26  pd=16.18  ps=16.18

.ends nukar_shaper_output

* ----------------------------------------------------------------------------
* Trim inverter
* ----------------------------------------------------------------------------
.subckt nukar_trim_inverter a y vdd vss
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
.ends nukar_trim_inverter
