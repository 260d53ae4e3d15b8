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
