# Nukar

Nukar is one charge-sensitive readout channel for silicon microstrip sensors, built as transistor-level IP on SKY130 1.8 V devices. A 4 fC minimum-ionizing signal from a 3 pF sensor becomes a 50 ns CR-RC2 pulse of 20 mV/fC, which drives a 1 pF analogue pipeline cell. The channel is fed by a 10 uA bench current reference and draws under 300 uW at 1.8 V.

Its pole-zero network is the point of the design. The PMOS of the network (Mpz) is made of k = 2 separate copies of the feedback PMOS (Mf), with the same gate and with source, body and drain at the same voltages, so the current into the shaper is exactly k times the current that reached the feedback network. The cancellation therefore holds across corners, leakage and Mf's own nonlinearity without trimming.

## 1. Block diagram

The signal path is shown below. Every block is a SPICE subcircuit in `cells/`, written by hand except the two OTA netlists, which a short script first typed out (aligned columns and junction areas) and which have been edited by hand since.

```
 sensor 3 pF       +--------- Cf 206 fF (MIM) ---------+
 + leakage   in ---+                                    |
 + 5 ns pulse      +--[ nukar_csa, M1 lvt ]--- out ---+-- Mf --+      Mf, Mpz: pfet_01v8_lvt 0.84/8,
                   |                                  |               gate vg from Mf's replica
                   |                                 Cpz 2x206 fF    Mpz (2 copies, nwell at sum)
                   |                                  |       |
                   +---------(OTA1 reference)---+     +---+---+--- sum
                                                |         |
                                               (+)--[ OTA1 ]-(-)     R1 || C1, level shift of v1
                                                        |
                                                       v1 --[ R2 C2 ]-- pa --[ R4 ]--(-)[ OTA2 ]-- shout -->| 1 pF
                                                                              R5 || C5 feedback   (+) vr2
```

The CSA is a folded cascode with an lvt PMOS input (M1, 150/0.6 um at 64 uA). Stage 1 (OTA1 with R1 || C1) integrates the copied current, which gives the CR part and the first pole. R2 C2 is a passive pole, and stage 2 (OTA2, inverting, gain R5/(R2+R4) = 2) gives the second pole with R5 C5. The time constants use res_high_po bars and MOS gate capacitors, because the kit's gate capacitance does not move across corners. shout rests about 0.3 V below VDD and falls with the signal.

## 2. Results

All figures below come from `signoff run signoff/nukar.toml` (the run that `make test` makes), simulated on the schematic with junction areas and estimated wire loads; no block is extracted yet. The typical corner is tt, 1.8 V, 27 C. The worst column gives the worst of the five corners. Every row that is not met stands in `signoff/pending` with its reason.

| Row | Figure | tt | Worst corner | Limit | Status |
|---|---|---|---|---|---|
| function_typical | Pulse height, 4 fC (typical corner row) | 81.3 mV | 81.3 mV | at least 72 mV | met |
| function | Pulse height, 4 fC, every corner | 81.3 mV | 79.4 mV (ff 70 C) | at least 72 mV | met |
| gain | Gain at 4 fC, 0 and 100 nA | 20.33 / 20.56 mV/fC | 19.85 mV/fC (ff 70 C) | at least 18 mV/fC | met |
| peaking_time | Peaking time, 4 fC, trim code 8 | 49.6 ns | 59.0 ns (ss 70 C) | 42.5 to 57.5 ns | missed at ss 70 C, pending |
| enc | ENC, 3 pF and 100 nA | 683 e | 755 e (ff 70 C) | at most 1000 e | met |
| enc_stretch | ENC, stretch | 683 e | 755 e (ff 70 C) | at most 700 e | stretch, missed at ss 70 C and ff 70 C |
| undershoot | Undershoot after 20 fC, 0 / 100 nA | 0.063 / 0.023 % | 0.085 % (ff 0 C) | at most 2 % | met |
| undershoot_mismatch | Undershoot over 25 mismatch samples | 0.199 % worst |  | at most 2 % | met |
| baseline_shift | Baseline shift, 0 to 100 nA | 109 mV | 123 mV (ss 70 C) | at most 300 mV | met |
| gain_shift | Gain shift, 0 to 100 nA | 1.13 % | 3.82 % (ss 70 C) | at most 5 % | met |
| inl | INL, 0.5 to 20 fC, 0 / 100 nA | 0.18 / 0.10 % | 0.41 % (ss 70 C) | at most 1 % | met |
| power | Idle power with the bench reference | 295 uW |  | at most 500 uW | met |
| pm_csa | Phase margin, charge loop | 113 deg | 109 deg (ff 70 C) | at least 60 deg | met |
| pm_stage1 | Phase margin, stage 1 | 93 deg | 90 deg (ss 0 C) | at least 60 deg | met |
| pm_stage2 | Phase margin, stage 2 with 1 pF | 67 deg | 60.7 deg (ff 70 C) | at least 60 deg | met |
| model_enc | Model ENC against transistors |  |  | at most 10 % | not built, pending |
| rate_peak_shift | Peak shift at 1 MHz, model |  |  | at most 1 % (stretch) | not built |
| replica_gate | Mf's gate vg | 0.52 V | 0.204 V (ss 0 C) | at least 0.15 V | met |
| feedback_drop | V_SD of Mf at 100 nA | 57.6 mV | 71.6 mV (ss 70 C) | at most 150 mV | met |
| feedback_saturation | Mf saturation current | 279 nA | 229 nA (ss 0 C) | at least 200 nA | met |
| copy_offset | abs(V(sum) - V(in)) | 3.03 mV | 3.48 mV (ss 0 C) | at most 5 mV | met |
| headroom_replica_sink | Replica sink margin | 459 mV | 149 mV (ss 0 C) | at least 100 mV | met |
| headroom_load | CSA load margin | 363 mV | 182 mV (ff 70 C) | at least 100 mV | met |
| headroom_cascode | CSA output above the cascode limit | 441 mV | 219 mV (ss 70 C) | at least 100 mV | met |
| headroom_fold | Fold sink margin | 198 mV | 179 mV (ss 0 C) | at least 100 mV | met |
| capacitor_overdrive | Gate-capacitor overdrive less 400 mV | 182 mV | 31 mV (ss 0 C) | at least 0 mV | met |
| headroom_v1 | OTA1 output margin at 20 fC, 100 nA | 297 mV | 224 mV (ss 70 C) | at least 100 mV | met |
| headroom_shout | OTA2 output margin at 20 fC, 100 nA | 236 mV | 117 mV (ff 70 C) | at least 100 mV | met |
| poly_noise | Output noise of R1's fixed bar | 302 uV | 286 uV (ss 0 C) | at least 1 uV | met |
| powerup_pulse | Pulse 100 us after a ramp from 0 V | 81.0 mV | 79.0 mV (ff 70 C) | at least 72 mV | met |
| powerup_peak | Peaking time after power-up | 49.5 ns | 58.9 ns (ss 70 C) | 42.5 to 57.5 ns | missed at ss 70 C, pending |

## 3. Running it

The project needs the `signoff` command of this machine, ngspice 45 and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off: it runs every bench at every corner, plants the faults and judges each figure against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

```
make sim     # the channel at the typical corner (signoff sim ... channel --corner tt)
make test    # what CI runs: signoff run on every configuration in signoff/
make layout  # nukar_front's GDS from the kit's Magic generators, in build/gds
```

`make sweep-m1` writes the sweep of M1's width against ENC at tt into `doc/m1_sweep.md`. ENC is lowest (667 e) at 300 to 400 um; M1 is drawn at 150 um (683 e), within 2.5 % of that, with half the gate capacitance, which keeps the charge loop's rise short and V_SG(M1) high enough for the load at ff 70 C. `.ci/run` installs the Debian packages it needs and calls `make test`.

## 4. Cells and ports

The table below lists the cells. nukar_front, nukar_shaper and nukar_channel are hierarchy levels that the testbenches include; the others are the leaf cells that the sign-off lists.

| Cell | Ports | Contents |
|---|---|---|
| nukar_csa | in out vdd vss vbn vbnc vbp | M1, degenerated fold sink with its local mirror, NMOS cascode, PMOS load, bias filters |
| nukar_feedback | in out vref vg vdd vss vbn | Cf, Mf (nwell at in), Mf's diode replica and its sink |
| nukar_pz | out sum vg | Cpz and Mpz as two separate copies of Cf and Mf |
| nukar_front | in out fbout sum vref vdd vss vbn vbs vbnc vbp | the three cells above, drawn by `tools/layout/nukar_front.tcl` |
| nukar_ota1, nukar_ota2 | inp inn out vdd vss vbn | folded-cascode OTA; class-AB telescopic OTA |
| nukar_shaper | in sum shout trim3 trim2 trim1 trim0 vdd vss vbn | stage 1, level shift, RC pole, stage 2, trim switches |
| nukar_bias | iref vdd vss vbn vbnc vbp vref | reference diode, vbn low-pass, vbp and vbnc, M1's replica giving vref |
| nukar_channel | in shout iref trim3 trim2 trim1 trim0 vdd vss | the whole channel |

Two port lists differ from the plan. nukar_csa, nukar_front and nukar_bias have no vbpc, because the CSA load has no PMOS cascode: at ff 70 C only V_SG(M1), about 0.28 V, lies between the output and vdd, and a cascoded load does not saturate there. OTA1 takes `in` itself as its reference with no low-pass, for the reasons given in section 5.

The trim pins are static CMOS levels. Each bit switches one binary-weighted segment of R1, R2, R4 and R5 together (1.25, 2.5, 5 and 10 % of each), so the stage-2 gain does not move with the code. Code 8 (trim3 high, the rest low) is nominal and is used at every corner.

## 5. Design notes

OTA1's reference is `in` itself. A series resistor on `in` adds its thermal noise current at the input like a second feedback resistor, and a pseudo-resistor large enough to be quiet cannot settle within the 100 us start-up. With V(sum) following V(in) at every frequency, Cpz and Mpz see exactly the voltage across Cf and Mf.

v1 rests one V_GS of an NMOS above ground. The level-shift current (V_in - V_GS)/R_a enters R1 a third of the way from v1, and R_a equals that part of R1, so the rest level tracks the threshold of the C1 gate capacitors and leaves room above for the signal. A quarter-current replica of that V_GS is the bottom of stage 2's reference divider, and a mirrored sink takes the level-shift current back out of v1.

C1 and C5 are floating pairs of NMOS gate capacitors. Their common nodes return to vss through a diode-connected lvt device, which discharges them within microseconds of power-up and then leaves them at 0 V with hundreds of MOhm.

The design failures met while building the first cut are in `doc/failures.md`, and the findings of the plan's review with the runs that cover them are in `doc/design_review.rst`.
