# Nukar design failures

Each failure below was met on the schematic while the first cut was built, with its cause and the fix that is now in the cells.

## 1. Load transistor in triode at ff 70 C

The first CSA load (pfet_01v8_lvt, W/L = 8/4 at 5 uA) sat in strong inversion with a saturation voltage of 0.28 V, so at ff 70 C, where only V_SG(M1) = 0.21 V lies above the output, it was in triode and the open-loop gain fell to about 270. The load is now W/L = 80/4, in weak inversion (V_DSAT 0.11 to 0.13 V), and M1 moved from l = 0.5 to l = 0.6, which raises V_SG(M1) to 0.28 V at ff 70 C. At l = 1 the gate of Mf would have sat at only 0.14 V at ss 0 C.

## 2. Bias lines dominated the noise

The first ENC run at tt gave 2780 e. The noise of the vbn diode and its PMOS mirror, and of the vbp and vbnc diodes, reached M1's fold sink and cascode gate unfiltered (together about 80 % of the output noise power). The bias block now feeds vbn through 1 MOhm into 4 pF, and nukar_csa filters vbp, vbnc and its own sink gate through 500 kOhm into 4 pF each.

## 3. Fold sink noise

With the sink mirrored straight from vbn, its transconductance was 0.56 mS against 0.75 mS for M1, and its noise current was larger than M1's. nukar_csa now makes its own degenerated mirror: a unit diode with 60 kOhm in its source and the 12-unit sink with 12 parallel copies of that resistor, which cuts the sink's noise current to about a quarter of M1's.

## 4. Series resistor on the input

The low-pass that fed OTA1's reference from in had a 1 MOhm resistor into 10 pF. Above its 16 kHz corner it acted as a 1 MOhm resistor from in to ground and added parallel noise like a second feedback resistor. A resistor large enough to be quiet (over 100 MOhm) could not settle within the 100 us start-up. OTA1 now takes in directly, which also keeps V(sum) equal to V(in) at every frequency, so Cpz and Mpz see exactly the voltage across Cf and Mf.

## 5. OTA1 could not sink the level-shift current

The tap current that sets v1's rest (about 5 uA at tt) flowed into OTA1's output, whose class-A output branch carries only 2.7 uA. The amplifier left its high-gain region and V(sum) - V(in) reached 21 mV. A sink at v1, mirrored from the replica of v1's rest, now takes that current back out.

## 6. C1's common node did not settle after power-up

With the common node returned to vss through an lvt device with its gate at vss, the node stayed near threshold for milliseconds after the supply ramp, and the 4 fC pulse 100 us after power-up was 98 mV against 65 mV in steady state. The device is now diode-connected, so it discharges the node in microseconds and then leaves it floating near 0 V with a resistance of hundreds of MOhm. C5's common node uses the same device.

## 7. No room for v1 with a unity-gain output stage

With OTA2 as a follower, v1 had to swing about 0.66 V for 20 fC plus 0.13 V of leakage shift. Between the C1 devices' overdrive limit (about 0.8 V at ss 0 C) and OTA1's output limit (VDD - 0.2 V) there was at most 0.7 V at ss 0 C. The second stage is now inverting with a gain of 2, which halves v1's swing. Its reference is a filtered divider from vdd to a replica of v1's rest.

## 8. Stage 2 rang with a small C5

With R5 = 380 kOhm and C5 = 15 fF, the loop of OTA2 had 45 degrees of phase margin and the output rang after the pulse, which gave 2.3 % undershoot at tt. C5 is now about 48 fF (two 96 fF gate capacitors) with R5 = 246 kOhm and R2 = R4 = 61 kOhm, which keeps the stage-2 gain at 2 and gives 61 to 67 degrees over the corners.

## 9. Replica of v1's rest off by 75 mV at ss 0 C

The replica that sets stage 2's reference carried a quarter of the tap current plus the reference divider's 0.5 uA, at a different length from the level-shift device. Its current density, and so its V_GS, moved against v1's rest across the corners. At ss 0 C shout rested 0.13 V below vdd, OTA2 left its high-gain region at 0 nA, and the gain moved by 11.8 % with leakage while INL reached 1.2 %. The replica now carries half the tap current at the same length as the level-shift device, and the divider is 3 MOhm, which keeps shout between 0.24 and 0.38 V below vdd at every corner.

## 10. Bias generator slow to start at ss 0 C

The first start-up device of the constant-gm generator (nfet_01v8, W/L = 0.42/4, source at vbg) was nearly off at ss 0 C, where the bench diode's V_GS barely clears its threshold. The generator took about 95 us to reach its current after the supply ramp, and the powerup bench gave 58 mV and 68 ns. The device is now W/L = 2/1. It starts the generator within a few microseconds and leaks about 20 pA once vbg reaches the bench diode's level.

## 11. Trim switch capacitance at inn

With the trim switches of R4 and R5 moved to inn, the channel capacitance of the switches that are on loaded inn and slowed stage 2 by about 1.5 ns, more than a whole trim step, so the peaking time was not monotonic in the code. Each switch now has a dummy of its own size on the complementary bit, so the capacitance at inn is the same at every code.

## 12. Charge loop against the sensor capacitance

The charge loop's rise made the 4 fC gain move by 9.8 % and 8.4 % for 1 pF more or less sensor. M1 is now 600/0.65 um at 83 uA (gm about 1.29 mS, gm/I_D about 15.5 /V), and the cascode branch carries 8.4 uA, because at 3 uA the pole at the fold node slowed the rise as much as M1's gm did. The move is now 5.4 to 6.3 % over the corners against the 5 % row. Attempts recorded on the schematic, tt and ff 0 C: M1 at 82 uA gives 6.3 % at ff 0 C and 337 uW; about 101 uA gives 5.4 % and 369 uW; about 120 uA gives 4.8 % and 403 uW; k = 1 gives 5.2 % but halves the gain and raises ENC to 866 e; Mf and Mpz at 0.42/4 change nothing; a longer or wider M1 adds gate capacitance for little gm (l = 0.8 raises ENC to 749 e). The row needs about 110 uA in M1, which does not fit the 350 uW budget, so it stays pending.

## 13. OTA2's load cascode against linearity

OTA2's load cascode xm7 keeps only -0.7 to 62 mV above saturation at rest with no leakage at tt and the ss corners, against the 100 mV row. Resting shout near 1.28 V at the ss corners gave every OTA2 device its room but raised INL at ss 0 C to 1.24 % and 1.73 %, mostly through the pipeline cell's transmission gate, whose on-resistance peaks between 1.0 and 1.2 V at ss 0 C. Lowering shout further also takes room from OTA2's input pair and cascode at the 20 fC peak, which already sit at 39 to 63 mV. Three attempts are recorded on the schematic. With shout resting near 1.28 V at the ss corners, every OTA2 device met its room and INL missed as above. With shout back near 1.32 to 1.44 V, INL is 0.59 % at worst and xm7 keeps 24 mV at ss 70 C. With the level-shift tap moved to 0.62 of R1 (note 14), v1's replica shifted shout up by about 25 mV at ss 70 C, xm7 keeps -0.7 mV there and INL is 0.30 % at worst. The rows headroom_ota2 and headroom_ota2_peak stay pending.

## 14. Level-shift source at the 20 fC peak at ff 70 C

The wider M1 raised V_in by 60 to 70 mV, and with the tap at 0.38 of R1 from v1 the level-shift source xmlo kept only 4 mV above saturation at the 20 fC peak at ff 70 C, since the tap rests near V_in and follows most of v1's swing. The tap is now at 0.62 of R1, xmls and the replica xmrd are 13 um long so v1 keeps its rest, and the sink at v1 follows the smaller current. xmlo keeps 60 mV there. The tap's noise reaches v1 with R1's v1 side, so the move cost about 30 e of ENC at ff 70 C. A low-pass on xmlo's gate takes back about 5 e.

## 15. OTA1's folding source against its output cascode

OTA1's folding source xm5 keeps 90 mV above saturation at rest at ss 0 C, and its output cascode xm7 keeps 41 mV at the 20 fC peak at ss 70 C, against 100 and 50 mV. The length of xm15, the diode that sets vbpc, splits the room between the two, and the split moves the other way with temperature. Three lengths were run (rest at ss 0 C and peak at ss 70 C): l = 1.45 um gives 84 and 50 mV, l = 1.53 um gives 90 and 41 mV, and l = 1.62 um gives 97 and 32 mV. l = 1.53 um is kept, and the rows headroom_ota1 and headroom_ota1_peak stay pending. A lower v1 would free xm7, but C1's gate capacitors then lose their overdrive at ss 0 C, where 47 mV are left.

## 16. OTA1's output branch starved by the faster charge edge

With the faster charge loop, the 20 fC edge reached OTA1 sooner and harder, and its output cascode xm9 fell to about 0.15 uA at the peak. INL at ss 0 C and 100 nA rose to 1.29 %. The folding sources xm4 and xm5 are now 96/1 um, which raises the output branch from 2.6 to 3.6 uA at tt, and INL at that corner fell below 1 % (0.30 % at worst over the corners in the final run).

## 17. Copy offset at ff 70 C after the wider M1

The wider M1 raised V_in by 60 to 70 mV at every corner. At ff 70 C the level-shift source xmlo reached the edge of triode at rest, OTA1 had to source the missing tap current, and V(sum) - V(in) rose to 7.6 mV against 5 mV. The sink at v1 was rebalanced and xmlo given its room (note 14), and the offset is 3.25 mV at worst and 4.04 mV over the mismatch run.

## 18. Model's 1/f term fitted below zero

The first fit took i_n, e_n and A_f from each input-referred spectrum of the charge amplifier block as S = a + c f + b f^2 over 0.005/T_p to 1/T_p. The 1/f coefficient came out negative at every corner, because the bias lines' filtered noise lifts the spectrum near 30 kHz and falls off faster than 1/f, and the fit then dropped the 1/f term. The fit now works on the difference of the 3 and 5 pF spectra, which holds the series noise alone. The 3 pF spectrum against that difference gives i_n and the amplifier's capacitance, and the series spectrum's white and 1/f terms are fitted from 1/(20 T_p) upwards. A_f is now 3.0 to 3.3e-12 V^2 (about 80 e), close to the 1/f share of the fold sink in the whole channel's noise listing.

## 19. Shaper block loaded by the front's low-frequency capacitance

The shaper block first saw the front as its admittance at 1 kHz (0.48 pF with 3.9 uS). That gave 494 e of shaper noise against 473 e for the same devices in the whole channel at tt, because the charge loop's output impedance rises above a few MHz and the admittance falls to about 0.22 pF. The load is now the admittance at 1/(pi T_p), the shaper's own corner, and the shaper term is 470 e at tt.

## 20. Pile-up baseline read at the arrival itself

The model read the baseline 1e-15 s before each arrival. Past about 16 s of simulated arrivals that is less than half a floating-point step, so the time rounded onto the arrival and the baseline held the arriving pulse. It showed in a slowed-down test case of Campbell's theorem. The baseline is now read one floating-point step before each arrival.

## 21. Fold sink's room at the high-resistor crossing

With ff transistors at 1.9 V, 70 C and high passives, the charge amplifier's fold sink kept only 70 mV above saturation at rest. vbnc comes from a long diode in strong inversion, whose V_GS follows the generator current down at the high resistor corner: vbnc fell from 1.41 to 1.27 V against the signed ff 70 C corner, and fold from 0.80 to 0.69 V over a source node at 0.42 V. The diode xnc is now 18 um long instead of 16, which lifts vbnc by about 48 mV at tt. The crossing keeps 108 mV, and every signed corner 118 mV or more. The cost is the room of the cascode-bias source xpc at ss 70 C (167 to 114 mV) and under 1 e of ENC.

## 22. Level-shift source at the high-resistor crossing

At the same crossing the level-shift source xmlo keeps 45 mV at the 20 fC peak against 50, because only V_SG(M1), about 0.23 V, lies above the tap. Three attempts moved the tap from 0.62 to 0.70 of R1, where it follows less of v1's swing, and were run with the dc bench at the five corners and three crossings. The tap alone gave 68 mV, but v1 rested lower, C1's overdrive at ss 0 C fell from 47 to 35 mV and OTA2's load cascode lost 13 mV at ss 70 C. With xmls and xmrd at 14.7 um and xmsk at 12.55 um, v1 kept its rest and the crossing 69 mV, while OTA2's rest room stayed 6 mV lower. With xmlr at 45 um as well, shout kept its rest and every other headroom stayed within 3 mV of before, at 68 mV for the crossing. The full sign-off of that last design gave ENC 7 e higher at tt and 12 e higher at ff 70 C (749 e), a peaking time of 42.5 ns at ff 70 C (the band's edge) and a copy offset of 4.4 mV over the mismatch run. The signed rows lose margin for a crossing beyond them, so the tap stays at 0.62 and the crossing is listed. The first attempt, with v1 resting lower, also lifted OTA1's output cascode at the 20 fC peak at ff 70 C, 1.7 V and low passives from -19 to -0.6 mV. With v1 restored it was -16 mV, so that crossing needs v1 lower, against C1's overdrive at ss 0 C (note 15).

## 23. Peaking time at the passive crossings

With ss transistors at 1.7 V, 0 C and low passives, the peaking time is 42.1 ns, and with ff transistors at 1.9 V, 70 C and high passives it is 59.3 ns. The trim bench at both crossings gives 41.3, 42.1 and 42.6 ns for codes 0, 8 and 15 at the first and 57.5, 59.3 and 60.7 ns at the second. No single code holds both, and with the code fixed at 8 the res_high_po corner with its temperature coefficient moves every time constant by about 16 % each way, beyond the band of 15 %. A code chosen for each chip holds both crossings (code 15 at the first, code 0 at the second, the latter at the band's edge).

## 24. Faster charge loop against the power budget and the peaking band

M1 was raised from 83 to 111 uA (fold sink of 25 fingers over 25 bars), and Cf and each Cpz unit from 206 to 257 fF, because the loop's dependence on the sensor capacitance goes as (1 + k + C_out/Cf)/gm. On the extracted core the 4 fC gain then moved 4.05 to 4.66 % per pF over the corners, and the crosstalk bench gave 4.5 to 4.7 % at tt, ss 70 C and ff 70 C. The change was not kept, for two reasons. The channel drew 393 uW at tt against the 350 uW budget, before the shaper, the bias and the bench reference give back their share. The peaking time at ff 70 C fell to 42.3 ns against 42.5 ns while ss 0 C stayed at 57.3 ns. The split of `make corners` on that design gave (alpha - rho) A of +3.7 ns at ss 0 C and -2.2 ns at ff 70 C, so the active share that does not follow the resistor must shrink first. Cf alone at 257 fF lowers the sensor figure by about 1.2 points and M1 alone at 111 uA by about 1.1 points (schematic, tt and ff 70 C).

## 25. Supply ripple through the PMOS-gate filters

With the sensor returned to vdd, 1 mV of ripple on vdd still gave up to 18 mV at shout (25 dB at 7.9 MHz). The filters of vbp (the CSA load and the fold-sink mirror) and of lsf (the level-shift source) held their capacitors to vss, so the PMOS gates stood still while their sources moved, and the load current carried the ripple into out. A PMOS inversion capacitor with its channel at vdd keeps only 1.2 to 2.1 pF at these lines' V_SG. Both filters now return to vdd through pfet_01v8 devices in accumulation, gate at vdd and well on the line, which keep 3.7 to 4.8 pF over the corners. The lvt device in the same place keeps only 1.2 to 2.1 pF. The supply gain fell to 16 to 20 dB with vbp alone (extracted core).

## 26. Input capacitance returned to quiet nodes

With the PMOS-gate filters on vdd, out still moved 1.5 to 1.9 times the ripple from 1 to 8 MHz while in followed vdd, because part of in's capacitance returned to nodes that stand still: M1's gate-drain capacitance to the fold node, held by the NMOS cascode against a vbnc filtered to vss (58 to 107 fF equivalent), OTA1's input pair to its body at vss (23 to 45 fF) and smaller terms from the level shift's gate and the cascode's body effect. The vbnc filter now returns to vdd as well, so fold follows the ripple, and OTA1's pair sits in its own p-well with the body on tail. The pair's well costs about 8 e of ENC at tt. The cascode's body effect (6 to 12 fF) is left, because its fix is a deep nwell in the drawn core.

## 27. Stage 2 against a quiet reference

Once in, sum and v1 followed vdd, stage 2 passed v1's ripple to shout with its gain of 2 against a reference filtered to vss. Splitting the reference filter between vss and vdd puts part of the ripple on vr2, whose gain to shout is 3. The split trades two peaks of the supply gain: a quarter of the capacitance to vdd leaves 0.2 dB at 1 MHz at ss 70 C, a third adds up near 4 MHz (+0.55 dB at ss 70 C on the extracted core). The vdd side is now 7.8/7.8 um, which gives -0.08 to -0.64 dB over the corners (extracted core), the largest near 2 MHz at ss 70 C. The split was set once more after C1 and C2 were trimmed for the gain and the peaking band, which had moved ss 70 C to +0.015 dB with the vdd side at 8.0/8.0 um. The first attempt at this split, before the input paths of note 26 were closed, raised the 8 MHz gain, because v1's ripple there was three times vdd's and in opposite phase.

## 28. Narrow mirror devices in the bias cell

Halving the bias mirrors with devices 0.42 to 0.5 um wide put them in the kit's narrow-width bin, whose ratio to a 1 um reference moved by up to 13 % across the corners (M1 -7.7 % at tt and -17 % at ss 70 C). The vbp feed now copies the generator's 5 um unit diode, and the fold-sink mirror's diode is 1/8 um over a longer degeneration bar. M1's replica sink copies the same unit diode instead of the bench reference, so the replica's density follows M1 across corners (within 1 to 9 %, against 6 to 15 % before). The vbnc branch stays at 1.4 uA: two 0.42/18 um devices in series held its level, but the lower one sits in triode and reads -420 to -590 mV in the bias headroom row.

## 29. C5 and C1 as accumulation capacitors

The NMOS C5 pair passed only 48 fF, not the 60 fF of its static value, because its gate-to-bulk charge went to vss. A PMOS pair sized for 60 fF passed 59 fF and cut the 4 fC pulse by 7.5 %. C5 is now 3.43/3.43 um a side, 48 fF in the circuit, and C2 was enlarged to re-centre the peaking time, since the PMOS pair puts no bulk capacitance on inn and stage 2 became about 1 ns faster. C1 went the same way: the PMOS pair cost 4 % of pulse height at the NMOS pair's static value, and is now 2.76 um a side against 3.00.

## 30. OTA1's cascode bias and OTA2's cascode bias with temperature

The strong-inversion diode that set OTA1's vbpc gave the folding source 90 mV at ss 0 C and 129 mV at ss 70 C. An hvt diode in moderate inversion only halved the spread, and a longer diode less a resistive drop took the output cascode to 17 mV at the ss 70 C peak. vbpc now comes from a diode at the cascode's density over a 235 um bar, whose drop rises with absolute temperature as a weak-inversion V_DSAT does. The folding source keeps 110 to 136 mV. OTA2's xm14 had the same fault and moved the split between xm6 and xm7 by 51 mV from 0 to 70 C. It is now 1/1.85 um near weak inversion over a 60 um bar, and the spread is about 30 mV.

## 31. Stage 2's reference in stage 1's DC balance

Resting the divider of vr2 at vrep lowered vrep by 50 mV and took the copy offset to 5.4 mV at ss 70 C, and a lower shout cut stage 2's DC current into v1 by 0.2 to 0.4 uA, which OTA1's output had to make up. The divider now keeps about 0.19 uA flowing from vr2 into vrep. A resistor from inn to vss that lowered OTA2's tail was also taken out, because its bar capacitance at inn slowed stage 2 by 0.7 ns at ss 0 C. Lowering v1 by 55 to 145 mV (xmls at 1.4 um) took headroom_ota2 to -27 and -45 mV and the ss 70 C peak to 57.6 ns, because shout follows half of any common drop of v1 and vrep, so v1 rests only 12 to 21 mV lower than before.

## 32. OTA2's input offset

xm1 is one 2/0.25 um unit against seven for xm2, so inn - vr2 has a sigma of 6.6 mV over the mismatch run at tt against the 2.5 mV row. Three attempts were run and none was kept.
- The pair at 1 : 7 units of 4.5/0.75 um gave 3.22 mV. Its gate capacitance at inn lowered stage 2's feedback factor, the peaking time rose 2.9 ns at tt and reached 61.1 ns at ss 0 C, and the lower threshold of the longer devices raised the tail 36 to 41 mV, which left the cascode xm4 at -6 mV at the ff 70 C peak.
- xm1 at 11.2/1.4 um against seven units of 2.8/0.35 um gave 2.30 mV, but the thresholds of the two lengths differ, so the pair carried a systematic offset of 60 to 71 mV and OTA2's load fell to -58 mV at ss 70 C.
- Two units of 4/0.5 um for xm1 against seven for xm2, with the replica current doubled to keep the density, gave 2.42 mV and a systematic offset within 1.7 mV. The tail rose, which left xm4 44 mV at the ff 70 C peak against 50 mV, and the peaking time rose 0.6 to 1.1 ns, to 57.7 ns at ss 0 C.
The row needs about 14 um2 of gate on the inn side. Its capacitance and the lower threshold of devices long enough for that area cost stage 2 the speed and the room at the peak that its current gives today, so the row stays open until stage 2 is reworked with the faster charge loop.

## 33. A loop variable named scale

The load bench first looped over the capacitor's scale in a variable called scale, which ngspice reads as its own option (1e-6 under the kit's settings). The printed loads all read 1e-6 pF. The variable is now cell_pf.

## 34. Trim switches on sum

The first wide trim lengthened R1 with code in binary segments at the sum end, shorted by 20 um lvt PMOS switches sized to hold their on-resistance under 0.5 % of R1 at ss 70 C. Three of them are on at code 8, and their channels put about 170 fF on sum, where Cpz is only about 410 fF. Stage 1's feedback factor C1/(C1 + C_sum) fell, the code-8 peaking time rose 2.5 ns, the 4 fC gain fell 6 %, and the gain moved 22 % over codes 0, 8 and 15 because the number of switches on sum changes with the code. The direction of the trim was reversed, so that a set bit shorts its R1 segment and takes its C2 and C5 segments out. Only one R1 switch is on at code 8, 4 um wide, and the on switches' share of the code-8 peaking time is 0.015 to 0.079 ns over the corners (doc/switch_share.md).

## 35. Binary R1 segments against the gain

With R1 in binary steps of about 3 % and C2 and C5 in steps of 6.25 %, the sizes that a flat gain needs at the centre of the code, the most significant bit still raised the 4 fC gain 4.4 % and gave only 0.4 ns of step from code 7 to 8. The R1 segments are now set bit by bit for the gain (4.8, 18.1, 46.0 and 99.2 um), and the peaking-time steps come mostly from C2 and C5, about 1.3 ns each at tt.

## 36. The trim's gain spread

The 4 fC gain spreads 6.3 % at tt and 6.0 % at ss 0 C over the trim bench's codes, against the 1 % row. Codes 0 to 8 lie within 1.8 % and code 15, the fastest, is 6 % low. Three attempts were run and none was kept.
- The first cut of note 34 spread 22 %.
- Reversing the trim and setting R1 bit by bit (notes 34 and 35) gave 6.3 %. Ideal switches in place of all three kinds gave 1.8 % at codes 0, 8 and 15, and ideal C5 switches alone 2.7 %, so most of the spread comes from the C5 switches' channels on inn, which change OTA2's feedback factor with the code.
- Dummy switches on the complementary line, holding the capacitance on inn constant, gave 1.6 to 3.1 %. With 6 um switches the code-15 end moved only 6.8 ns from code 8 at tt, short of the 9.6 ns that the ff crossing with high passives needs. With 3 um switches and 7 % steps the spread was 1.7 %, but the step from code 7 to 8 grew to 2.8 ns, which leaves the trimmed peaking time 1.4 ns from 50 ns at worst. Sizing the C segments for even steps then brought the spread back to 5.5 %.
The part of the trim's range that comes from the switches on inn is the part that moves the gain. Holding both needs OTA2 fast enough that inn's capacitance no longer sets its closed loop, which belongs with the rework of stage 2 for the faster charge loop.

## 37. The calibration plate held at vss

The first calibration cell held Cinj's lower plate at vss while cal_en was low, with cal_in resting at vss and stepping up. With the sensor returned to vdd, in follows the supply, so the held plate put 40 fF of ground return on in, and the supply gain rose from -0.43 dB to +5.8 dB at tt and +6.7 dB at ss 70 C, at 6 to 7 MHz. The plate now rests at vdd. cal_in rests at vdd too, falls over microseconds before a calibration, and the fast edge back to vdd injects the charge with the sensor's sign. Cinj became a series pair of accumulation capacitors like C1, since a single one with its gate on in and its well near vdd would sit below its knee, and the switch and hold became PMOS devices. The supply gain is -0.33 dB at tt with the cell attached.
