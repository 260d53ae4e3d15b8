# Nukar

Nukar is one charge-sensitive readout channel for silicon microstrip sensors, built as transistor-level IP on SKY130 1.8 V devices. A 4 fC minimum-ionizing signal from a 3 pF sensor becomes a 50 ns CR-RC2 pulse of about 21 mV/fC, which drives a 1 pF analogue pipeline cell. The channel is fed by a 10 uA bench current reference and draws about 340 uW at 1.8 V (section 2 gives the run behind these figures).

Its pole-zero network is the point of the design. The PMOS of the network (Mpz) is made of k = 2 separate copies of the feedback PMOS (Mf), with the same gate and with source, body and drain at the same voltages, so the current into the shaper is exactly k times the current that reached the feedback network. The cancellation therefore holds across corners, leakage and Mf's own nonlinearity without trimming.

## 1. Block diagram

The signal path is shown below. Every block is a SPICE subcircuit in `cells/`, written by hand except the two OTA netlists, which a short script first typed out (aligned columns and junction areas) and which have been edited by hand since. The charge amplifier core (nukar_front) is drawn by `tools/layout/nukar_front.tcl` and simulated from its extraction.

```
 sensor 3 pF       +--------- Cf 206 fF (MIM) ---------+
 + leakage   in ---+                                    |
 + 5 ns pulse      +--[ nukar_csa, M1 lvt ]-- out | fbout --+-- Mf --+    Mf, Mpz: pfet_01v8_lvt 0.84/8,
                   |                                        |             gate vg from Mf's replica
                   |                                       Cpz 2x206 fF  Mpz (2 copies, nwell at sum)
                   |                                        |       |
                   +---------(OTA1 reference)---+           +---+---+--- sum
                                                |               |
                                               (+)--[ OTA1 ]---(-)     R1 || C1, level shift of v1
                                                        |
                                                       v1 --[ R2 C2 ]-- pa --[ R4 ]--(-)[ OTA2 ]-- shout -->| 1 pF
                                                                              R5 || C5 feedback   (+) vr2
```

The CSA is a folded cascode with an lvt PMOS input (M1, 600/0.65 um at 83 uA and about 1.29 mS at tt, from an operating point of the schematic). Its output `out` and the feedback side `fbout` are separate ports of nukar_front, joined in nukar_channel, so the stability benches break the charge loop outside the drawn cell. Stage 1 (OTA1 with R1 || C1) integrates the copied current, which gives the CR part and the first pole. R2 C2 is a passive pole, and stage 2 (OTA2, inverting, gain R5/(R2+R4) = 2) gives the second pole with R5 C5. The time constants use res_high_po bars and MOS gate capacitors, because the kit's gate capacitance does not move across corners. Every current that sets a gm comes from a constant-gm generator on a res_high_po bar of the shaper's kind, so the active share of the pulse moves with the resistors. shout rests about 0.35 to 0.5 V below VDD and falls with the signal.

## 2. Results

All figures below come from one `signoff run signoff/nukar.toml` (the run that `make test` makes). nukar_front is simulated from its extraction by Magic (capacitance only), and nukar_bias, the OTAs and the shaper from their schematics with junction areas and estimated wire loads. The dc bench alone builds the charge amplifier from its schematic cells, because an extracted netlist carries no device names to read; with capacitance-only extraction its operating point is the same. The typical corner is tt, 1.8 V, 27 C, and the worst column gives the worst of the five corners (or of the 25 mismatch samples). Every row that is not met stands in `signoff/pending` with its reason, except the stretch rows, which gate nothing.

The table below gives every row of signoff/nukar.toml: the specification's rows first, then the project's own. Where a row is run at 0 and 100 nA, both tt values are given.

| Row | tt | Worst corner | Limit | Status |
|---|---|---|---|---|
| function_typical | 84.3 mV | 84.3 mV (tt) | at least 72 mV | met |
| function | 84.3 mV | 81.3 mV (ss_0c) | at least 72 mV | met |
| enc | 678 e | 737 e (ff_70c) | at most 1000 e | met |
| enc_stretch | 678 e | 737 e (ff_70c) | at most 700 e | stretch, missed |
| peaking_time | 49.6 ns | 57.3 ns (ss_0c) | 42.5 to 57.5 ns | met |
| undershoot | 0.038 / 0.019 % | 0.053 % (ff_0c 0) | at most 2 % | met |
| undershoot_mismatch |  | 0.102 % (tt 100n sample 16), 25 samples | at most 2 % | met |
| baseline_shift | 112 mV | 128 mV (ss_70c) | at most 300 mV | met |
| gain_shift | 0.524 % | 1.84 % (ff_70c) | at most 5 % | met |
| gain | 21.1 / 21.2 mV/fC | 20.3 mV/fC (ss_0c) | at least 18 mV/fC | met |
| inl | 0.111 / 0.051 % | 0.300 % (ff_70c 0) | at most 1 % | met |
| power | 341 uW | 341 uW (tt) | at most 500 uW | met |
| model_enc |  |  | at most 10 % | not built, pending |
| rate_peak_shift |  |  | at most 1 % | stretch, not measured |
| pm_csa | 104 deg | 99.5 deg (ss_70c) | at least 60 deg | met |
| pm_stage1 | 92.2 deg | 87.5 deg (ss_0c) | at least 60 deg | met |
| pm_stage2 | 71.8 deg | 69.3 deg (ss_70c) | at least 60 deg | met |
| replica_gate | 0.579 V | 0.282 V (ss_0c) | at least 0.15 V | met |
| feedback_drop | 56.3 mV | 70.8 mV (ss_70c) | at most 150 mV | met |
| feedback_saturation | 281 nA | 207 nA (ss_0c) | at least 200 nA | met |
| copy_offset | 2.40 mV | 3.25 mV (ss_0c) | at most 5 mV | met |
| copy_offset_mismatch |  | 4.04 mV (tt sample 24), 25 samples | at most 5 mV | met |
| headroom_csa | 123 mV | 115 mV (ff_0c) | at least 100 mV | met |
| headroom_csa_peak | 108 mV | 101 mV (ff_0c) | at least 50 mV | met |
| headroom_replica | 444 mV | 230 mV (ss_0c) | at least 100 mV | met |
| headroom_replica_peak | 444 mV | 211 mV (ss_0c) | at least 50 mV | met |
| headroom_ota1 | 115 mV | 90.5 mV (ss_0c) | at least 100 mV | missed, pending |
| headroom_ota1_peak | 92.2 mV | 41.6 mV (ss_70c) | at least 50 mV | missed, pending |
| headroom_ota2 | 62.4 mV | -0.720 mV (ss_70c) | at least 100 mV | missed, pending |
| headroom_ota2_peak | 50.1 mV | 39.8 mV (ss_70c) | at least 50 mV | missed, pending |
| headroom_level_shift | 322 mV | 155 mV (ff_70c) | at least 100 mV | met |
| headroom_level_shift_peak | 220 mV | 61.7 mV (ff_70c) | at least 50 mV | met |
| headroom_bias | 356 mV | 167 mV (ss_70c) | at least 100 mV | met |
| headroom_bias_peak | 356 mV | 167 mV (ss_70c) | at least 50 mV | met |
| capacitor_overdrive | 184 mV | 47.4 mV (ss_0c) | at least 0 mV | met |
| poly_noise | 265 uV | 244 uV (ss_0c) | at least 1 uV | met |
| noise_share_sum | 100 % | 100 % (tt) | 99 to 101 % | met |
| power_budget | 341 uW | 341 uW (tt) | at most 350 uW | met |
| sensor_gain_change | 5.85 % | 6.28 % (ff_70c) | at most 5 % | missed, pending |
| powerup_pulse | 84.1 mV | 81.2 mV (ff_0c) | at least 72 mV | met |
| powerup_peak | 49.5 ns | 42.8 ns (ff_70c) | 42.5 to 57.5 ns | met |
| generator_current | 1.14 uA | 0.939 uA (ss_0c) | 0.8 to 1.7 uA | met |
| trim_order | 0.900 ns | 0.800 ns (ss_0c) | at least 0.1 ns | met |
| trim_gain_spread | 0.256 % | 0.784 % (ss_0c) | at most 1 % | met |

Two of the channel's own aims are not met. The ENC stretch row (700 e) is missed at ss 70 C and ff 70 C: moving the level-shift tap to 0.62 of R1, which gives the level-shift source its room at ff 70 C, costs about 30 e there (design failure note 14). The sensor row (5 % for 1 pF) needs about 110 uA in M1, which does not fit the 350 uW budget (note 12).

The peaking time at trim code 8 is split at the extreme corners in `doc/corners.md` (`make corners`), and every bench at the four corner crossings is in `doc/crossings.md` (`make crossings`). Both were run outside CI on the design as committed.

The layout of nukar_front is shown below (`make layout-png`, rendered from the GDS that `make layout` builds). `signoff run signoff/nukar_front.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction, and holds the charge loop's phase margin on the extracted core at every corner (99.5 to 109.6 degrees). The drawn core is 18846 um2.

![nukar_front layout](doc/nukar_front_layout.png)

Nukar has no logic: the trim pins are static levels, so no logic bench, reset test or digital flow applies.

## 3. Running it

The project needs the `signoff` command of this machine, ngspice 45, Magic 8.3 and the sky130A kit under `$PDK_ROOT`, with `$PYTHON_EXE` holding KLayout's Python module for the layout picture. `signoff` is the project's sign-off: it runs every bench at every corner, plants the faults and judges each figure against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

```
make sim         # the channel at the typical corner (signoff sim ... channel --corner tt)
make test        # what CI runs: the tests of the figure code, the layout, signoff run on every configuration
make layout      # nukar_front's GDS from the kit's Magic generators, in build/gds
make layout-png  # doc/nukar_front_layout.png from that GDS
make corners     # doc/corners.md, the peaking-time split (outside CI)
make crossings   # doc/crossings.md, every bench at the corner crossings (outside CI)
```

`make test` first checks that every poly bar in `cells/` is at least 0.5 um long, runs the known-answer decks of the benches' figure code (tests/cases), checks that the dc bench's device lists (typed out by `tools/headroom_devices.py`) match the cells, and runs the known-answer cases of the noise-share script. `.ci/run` installs the Debian packages it needs and calls `make test`.

The planted faults are patches applied to a copy by signoff. The table below lists them.

| Fault | Slip | Caught by |
|---|---|---|
| pz_copy_count | Mpz built as one copy of Mf, in the schematic and the layout script | undershoot |
| input_bias | the fold-sink mirror's reference branch at a tenth of its width | enc |
| bias_filter | the fold sink's bias-line filter left out (the gain stays) | enc, through noise alone |
| mpz_gate_net | one Mpz copy's gate on sum instead of vg in the layout script | lvs of nukar_front |

## 4. Cells and ports

The table below lists the cells. nukar_shaper and nukar_channel are hierarchy levels that the testbenches include; nukar_front, nukar_ota1, nukar_ota2 and nukar_bias are the leaf cells that the sign-off lists, and nukar_csa, nukar_feedback and nukar_pz are the schematic of nukar_front.

| Cell | Ports | Contents |
|---|---|---|
| nukar_csa | in out vdd vss vbs vbnc vbp | M1, degenerated fold sink, NMOS cascode, PMOS load |
| nukar_feedback | in fbout vref vg vdd vss vbn | Cf, Mf (nwell at in), Mf's diode replica and its sink |
| nukar_pz | out sum vg | Cpz and Mpz as two separate copies of Cf and Mf |
| nukar_front | in out fbout sum vref vdd vss vbn vbs vbnc vbp | the three cells above, drawn |
| nukar_ota1, nukar_ota2 | inp inn out vdd vss vbn | folded-cascode OTA; class-AB telescopic OTA |
| nukar_shaper | in sum shout trim3 trim2 trim1 trim0 vdd vss vbn | stage 1, level shift, RC pole, stage 2, trim switches |
| nukar_bias | iref vdd vss vbn vbs vbnc vbp vref | constant-gm generator, filtered bias lines, fold-sink mirror diode, M1's replica giving vref |
| nukar_channel | in shout iref trim3 trim2 trim1 trim0 vdd vss | the whole channel |

Two port lists differ from the plan. nukar_csa, nukar_front and nukar_bias have no vbpc, because the CSA load has no PMOS cascode: at ff 70 C only V_SG(M1), about 0.25 V, lies between the output and vdd, and a cascoded load does not saturate there. OTA1 takes `in` itself as its reference with no low-pass, for the reasons given in section 5.

The trim pins are static CMOS levels. The code switches binary-weighted segments of R4 and R5 together, at inn, where OTA2 holds the voltage still. Each switch is a pfet_01v8 made of 0.42 um fingers in proportion to its segment, with a dummy of its own size on the complementary bit, so the switches leave nearly the same share of R4 and of R5 at every code and corner. A step is about 1 % of the stage-2 time constants (about 0.13 ns of peaking time), and the 4 fC gain stays within 1 % over the code. R1 is not trimmed, because the pulse height follows R1 C1 almost in proportion. Code 8 (trim3 high, the rest low) is nominal and is used at every corner.

## 5. Design notes

The constant-gm generator is a weak-inversion NMOS pair of 1 and 8 units over a 60 um res_high_po bar with a 1 : 1 PMOS mirror, so its current is n UT ln(8) / R. A weak-inversion gm fed from it is ln(8) / R. Its output diode sits at the density of the bench reference's diode, so every mirror keeps its typical current, and the bench reference starts the generator and sets M1's replica. The generator runs at 1.14 uA at tt and 0.94 to 1.46 uA over the corners; the powerup bench prints its settled current.

OTA1's reference is `in` itself. A series resistor on `in` adds its thermal noise current at the input like a second feedback resistor, and a pseudo-resistor large enough to be quiet cannot settle within the 100 us start-up. With V(sum) following V(in) at every frequency, Cpz and Mpz see exactly the voltage across Cf and Mf.

v1 rests one V_GS of an NMOS above ground. The level-shift current (V_in - V_GS)/R_a enters R1 at 0.62 of its length from v1, and R_a equals that part of R1, so the rest level tracks the threshold of the C1 gate capacitors and leaves room above for the signal. The tap rests near V_in, so it is placed where it follows little of v1's swing. A half-current replica of that V_GS is the bottom of stage 2's reference divider, and a mirrored sink takes the level-shift current back out of v1.

C1 and C5 are floating pairs of NMOS gate capacitors. Their common nodes return to vss through a diode-connected lvt device, which discharges them within microseconds of power-up and then leaves them at 0 V with hundreds of MOhm.

The design failures met while building the channel are in `doc/failures.md`, and the findings of the reviews with the runs that cover them are in `doc/design_review.rst`.
