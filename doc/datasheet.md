# Nukar readout channel datasheet

## 1. Description

Nukar is a charge-sensitive readout channel for silicon microstrip sensors, built from the SKY130 1.8 V devices. It takes the signal of a 3 pF strip, amplifies it in a folded-cascode charge amplifier and shapes it into a unipolar CR-RC2 pulse of 50 ns peaking time and about 21.0 mV/fC. An internal calibration pulse and a trim of every shaping time constant are its modes (section 10). The output drives one cell of an analogue pipeline, a write switch into 1 pF, which is part of the pulse's shaping and is specified in section 4. Every block is transistor-level SPICE. The charge amplifier core (nukar_front) is drawn, and its figures come from its extracted netlist.

The pole-zero network is built from k = 2 separate copies of the feedback device Mf and of the feedback capacitor Cf, with the same gate voltage and with source, body and drain at the same voltages as Mf. The current that reaches the shaper is then exactly k times the current through the feedback network, so the cancellation follows Mf over corners, leakage and Mf's own nonlinearity with no adjustment. The leakage current passes the network at DC and moves the output baseline (about 110 mV at 100 nA).

Nukar has no logic. The trim pins are static levels, so no logic bench, reset test or digital flow applies.

## 2. Block diagram

The signal path is shown below. OTA1 holds `sum` at the input voltage, so Cpz and Mpz see exactly the voltage across Cf and Mf.

```
 sensor 3 pF       +--------- Cf 206 fF (MIM) ---------+
 + leakage   in ---+                                    |
 + 5 ns pulse      +--[ nukar_csa, M1 lvt ]-- out | fbout --+-- Mf --+
                   |                                        |
                   |                                       Cpz 2 x Cf   Mpz 2 x Mf
                   |                                        |       |
                   +---------(OTA1 reference)---+           +---+---+--- sum
                                                |               |
                                               (+)--[ OTA1 ]---(-)     R1 || C1, level shift of v1
                                                        |
                                                       v1 --[ R2 C2 ]-- pa --[ R4 ]--(-)[ OTA2 ]-- shout --> 1 pF cell
                                                                              R5 || C5 feedback   (+) vr2
```

nukar_bias derives every bias current from a constant-gm generator on a res_high_po bar, which the 2.5 uA reference at `iref` starts. Stage 1 (OTA1 with R1 || C1) integrates the copied current and gives the CR part with the first pole, R2 C2 is a passive pole, and stage 2 (OTA2 with R5 || C5, inverting gain 2) gives the second pole. The time constants use res_high_po bars and MOS gate capacitors.

## 3. Pins

The channel's pins are those of nukar_channel. The table below lists them.

| Pin | Direction | Function |
|---|---|---|
| in | input | sensor strip, DC-coupled, resting one V_SG of M1 below vdd |
| shout | output | shaped pulse, falling with the input charge, resting near 0.71 vdd |
| iref | input | start-up reference, 2.5 uA fed into the pin from vdd by an external source |
| trim3 to trim0 | input | peaking-time trim code, static CMOS levels, trim3 the most significant; the peaking time falls as the code rises |
| cal_in | input | calibration step, shared by every channel of a chip, resting at vdd (section 10.1) |
| cal_en | input | calibration enable, a static CMOS level, high to connect Cinj to cal_in |
| vdd | supply | 1.8 V |
| vss | supply | ground |

## 4. Operating conditions

Every figure of this datasheet was simulated under the conditions below, unless its section names others.

| Parameter | Value |
|---|---|
| Supply | 1.7 to 1.9 V, 1.8 V typical |
| Temperature | 0 to 70 C, 27 C typical |
| Process corners | tt, ss at 1.7 V with high resistors and capacitors, ff at 1.9 V with low ones |
| Sensor capacitance | 3 pF |
| Sensor leakage | 0 to 100 nA |
| Signal | 0.5 to 20 fC, 5 ns current pulse with 0.5 ns edges |
| Load | pipeline cell, a closed write switch of at most 2 kOhm from 0.7 to 1.55 V into a 1 pF MIM capacitor. The code-8 figures are for the testbench's cell, an lvt NMOS of 10/0.15 um (nf = 2) and an lvt PMOS of 20/0.35 um (nf = 4) into 1 pF MIM |
| Reference | 2.5 uA at `iref` |
| Trim code | 8 (trim3 high) with that cell; with another cell, the code found at the typical corner with it |

The sensor's bias return must be vdd, the rail of M1's source. M1 holds `in` one V_SG below vdd, so a sensor returned to ground turns every ripple on vdd into input charge (C_det times the ripple). The figure below gives the gain from vdd to `shout` with both returns (`signoff sim signoff/nukar.toml supply --corner tt` in `make datasheet`, extracted core). With the sensor returned to vdd the largest gain over 0.1 to 10 MHz is -0.58 dB at tt and -0.15 to -0.94 dB over the corners. The margin is smallest at ss 70 C, near 2 MHz. With the sensor returned to ground it is 39 dB.

![Supply rejection](datasheet_supply.png)

The load is part of the pulse, because stage 2's output pole rests on it. The channel is specified for a pipeline cell of 1 pF behind a write switch of at most 2 kOhm from 0.7 to 1.55 V, which the testbench's cell (lvt devices, at most 0.70 kOhm at ss 0 C, 1.7 V) meets. The code-8 figures of this datasheet are for that cell, whose transmission gate adds its own capacitance on shout. A lighter cell within the same specification gives a faster pulse. At ff, 0 C, 1.9 V and code 8, an ideal 2 kOhm switch into the same 1 pF gives 42.4 ns, below the 42.5 ns limit of the peaking-time row, and 1 pF straight on shout gives 42.5 ns, on the limit, against 43.2 ns with the testbench's cell. Such a cell takes its own code, found at the typical corner with it. Both lighter cells take code 7 at tt (50.2 and 50.3 ns, against 49.0 and 49.2 ns at code 8), which keeps the five corners within 43.6 to 57.2 ns. These figures come from hand runs of the peak bench at 0 nA with the extracted core, on a copy of the project with the cell replaced, outside CI. Section 7.1 gives the pulse against the cell's capacitance.

## 5. Electrical characteristics

The table below holds every row of the sign-off, the specification's first and the channel's own after them, at the typical corner and at the worst of the five corners (or of the 25 mismatch samples). Where a row is run at 0 and 100 nA, both typical values are given in that order. The figures come from `signoff run signoff/nukar.toml` as run by `make test`, with nukar_front extracted by Magic (capacitance only) and nukar_bias, the OTAs and the shaper as schematic with junction areas and estimated wire loads. The model rows come from the model bench of the same run (section 6). A row not met is listed, with its reason, in `signoff/pending`. Stretch rows gate nothing.

<!-- generated by tools/doc_tables.py: results -->
| Parameter | Row | tt | Worst corner | Limit | Status |
|---|---|---|---|---|---|
| output pulse height for 4 fC through the whole channel, 3 pF sensor and 1 pF load | function_typical | 83.8 mV | 83.8 mV (tt) | at least 72 mV | met |
| the same at every corner | function | 83.8 mV | 81.4 mV (ss_0c) | at least 72 mV | met |
| ENC with 3 pF and 100 nA leakage: .noise of the whole channel (extracted amplifier) over the transient gain | enc | 696 e | 758 e (ff_70c) | at most 1000 e | met |
| stretch: ENC at the worst corner | enc_stretch | 696 e | 758 e (ff_70c) | at most 700 e | stretch, missed |
| 4 fC, from the input charge's centroid to the output peak, trim code fixed at its typical value | peaking_time | 49.8 ns | 56.8 ns (ss_0c) | 42.5 to 57.5 ns | met |
| largest excursion past the baseline after a 20 fC pulse, as a share of its peak | undershoot | 0.0298 / 0.0125 % | 0.0382 % (ff_0c 0 nA) | at most 2 % | met |
| the same, over a fixed-seed mismatch run at the typical corner | undershoot_mismatch |  | 0.244 % (tt 100 nA, sample 19), 25 samples | at most 2 % | met |
| output baseline moved by leakage from 0 to 100 nA | baseline_shift | 115 mV | 130 mV (ss_70c) | at most 300 mV | met |
| gain at 4 fC moved by leakage from 0 to 100 nA | gain_shift | 0.325 % | 1.72 % (ff_70c) | at most 5 % | met |
| gain at 4 fC, at 0 and at 100 nA leakage | gain | 21.0 / 21.0 mV/fC | 20.4 mV/fC (ss_0c) | at least 18 mV/fC | met |
| largest residual from the best-fit line over 0.5 to 20 fC, as a share of the full-scale output | inl | 0.0945 / 0.103 % | 0.192 % (ss_0c 100 nA) | at most 1 % | met |
| idle supply power, bench reference included, from a transient | power | 320 uW | 320 uW (tt) | at most 500 uW | met |
| the model's ENC from block .noise coefficients against the transistors' ENC | model_enc | 0.768 % | 1.05 % (ff_70c) | at most 10 % | met |
| stretch: mean peak shift at a 1 MHz Poisson rate, on the model | rate_peak_shift | 5.33 % | 6.00 % (ss_0c) | at most 1 % | stretch, missed |
| phase margin of the charge amplifier's loop with the 3 pF sensor | pm_csa | 101 deg | 98.6 deg (ss_70c) | at least 60 deg | met |
| phase margin of the first shaper stage's loop | pm_stage1 | 98.1 deg | 94.3 deg (ss_0c) | at least 60 deg | met |
| phase margin of the second shaper stage's loop with the 1 pF load | pm_stage2 | 71.0 deg | 68.9 deg (ss_0c) | at least 60 deg | met |
| Mf's gate from its replica, above vss | replica_gate | 0.580 V | 0.286 V (ss_0c) | at least 0.15 V | met |
| V_SD of Mf carrying 100 nA | feedback_drop | 56.8 mV | 68.8 mV (ss_70c) | at most 150 mV | met |
| Mf's saturation current at its gate drive, from the replica | feedback_saturation | 281 nA | 207 nA (ss_0c) | at least 200 nA | met |
| |V(sum) - V(in)|, worst of 0 and 100 nA | copy_offset | 2.50 mV | 3.43 mV (ff_70c) | at most 5 mV | met |
| the same over the fixed-seed mismatch run of the undershoot row | copy_offset_mismatch |  | 4.43 mV (tt, sample 21), 25 samples | at most 5 mV | met |
| spread of V(inn) - V(vr2) at rest with no leakage over the mismatch run | ota2_offset |  | 8.48 mV (tt, sigma of 25, samples), 25 samples | at most 2.5 mV | missed, pending |
| least V_DS - V_DSAT at rest, 0 and 100 nA: charge amplifier (M1, fold sink, cascode, load) | headroom_csa | 168 mV | 118 mV (ff_70c) | at least 100 mV | met |
| least V_DS - V_DSAT over a 20 fC pulse at 100 nA: charge amplifier (M1, fold sink, cascode, load) | headroom_csa_peak | 154 mV | 139 mV (ff_0c) | at least 50 mV | met |
| least V_DS - V_DSAT at rest, 0 and 100 nA: Mf's replica and its sink mirror | headroom_replica | 444 mV | 233 mV (ss_0c) | at least 100 mV | met |
| least V_DS - V_DSAT over a 20 fC pulse at 100 nA: Mf's replica and its sink mirror | headroom_replica_peak | 444 mV | 215 mV (ss_0c) | at least 50 mV | met |
| least V_DS - V_DSAT at rest, 0 and 100 nA: OTA1, every device | headroom_ota1 | 121 mV | 110 mV (ff_0c) | at least 100 mV | met |
| least V_DS - V_DSAT over a 20 fC pulse at 100 nA: OTA1, every device | headroom_ota1_peak | 101 mV | 63.7 mV (ss_70c) | at least 50 mV | met |
| least V_DS - V_DSAT at rest, 0 and 100 nA: OTA2, every device | headroom_ota2 | 142 mV | 110 mV (ss_0c) | at least 100 mV | met |
| least V_DS - V_DSAT over a 20 fC pulse at 100 nA: OTA2, every device | headroom_ota2_peak | 60.1 mV | 53.3 mV (ss_70c) | at least 50 mV | met |
| least V_DS - V_DSAT at rest, 0 and 100 nA: level-shift source, its replica and the sink at v1 | headroom_level_shift | 323 mV | 158 mV (ff_70c) | at least 100 mV | met |
| least V_DS - V_DSAT over a 20 fC pulse at 100 nA: level-shift source, its replica and the sink at v1 | headroom_level_shift_peak | 226 mV | 68.1 mV (ff_70c) | at least 50 mV | met |
| least V_DS - V_DSAT at rest, 0 and 100 nA: bias generator and mirrors | headroom_bias | 342 mV | 129 mV (ss_70c) | at least 100 mV | met |
| least V_DS - V_DSAT over a 20 fC pulse at 100 nA: bias generator and mirrors | headroom_bias_peak | 342 mV | 129 mV (ss_70c) | at least 50 mV | met |
| lowest gate-capacitor overdrive less 400 mV, at rest | capacitor_overdrive | 315 mV | 214 mV (ss_70c) | at least 0 mV | met |
| output noise of R1's fixed bar in the enc run, so a silent poly model fails | poly_noise | 170 uV | 157 uV (ss_0c) | at least 1 uV | met |
| the blocks' shares of the output noise power add up, so no source is left out of a block | noise_share_sum | 100 % | 100 % (tt) | 99 to 101 % | met |
| idle supply power, bench reference included, within the 350 uW budget | power_budget | 320 uW | 320 uW (tt) | at most 350 uW | met |
| the model's own ENC, from block .noise coefficients and shape factors, held to the specification's 1000 e | model_own_enc | 690 e | 750 e (ff_70c) | at most 1000 e | met |
| 4 fC gain at 2 and 4 pF of sensor against 3 pF, the larger move | sensor_gain_change | 5.55 % | 5.87 % (ff_70c) | at most 5 % | missed, pending |
| neighbour's output at the struck channel's peak over its height, 20 fC, strips with 2 pF to ground and 1 pF between them | crosstalk | 5.64 % | 5.82 % (ff_0c) | at most 5 % | missed, pending |
| INL over 0.5 to 20 fC on the pipeline cell's capacitor, the sample that the pipeline keeps | inl_stored | 0.0982 / 0.106 % | 0.205 % (ss_0c 100 nA) | at most 1 % | met |
| largest gain from a ripple on vdd to shout over 0.1 to 10 MHz, sensor returned to vdd | supply_rejection | -0.580 / -0.580 dB | -0.155 dB (ss_70c) | at most 0 dB | met |
| 4 fC pulse height 100 us after the supply ramp starts from 0 V | powerup_pulse | 84.1 mV | 81.7 mV (ss_0c) | at least 72 mV | met |
| peaking time of that pulse | powerup_peak | 49.8 ns | 43.0 ns (ff_0c) | 42.5 to 57.5 ns | met |
| constant-gm generator branch current, settled after power-up (n UT ln 8 / R moves from 0.94 to 1.46 uA over the corners) | generator_current | 1.14 uA | 0.939 uA (ss_0c) | 0.8 to 1.7 uA | met |
| smallest peaking-time step from one code to the next at codes 0 to 4 and 7 to 8, where the carries fall; the peaking time falls as the code rises | trim_order | 1.10 ns | 1.00 ns (ff_0c) | at least 0.1 ns | met |
| 4 fC gain over codes 0, 1, 2, 3, 4, 7, 8 and 15, highest less lowest over their mean | trim_gain_spread | 6.29 % | 6.62 % (ff_70c) | at most 1 % | missed, pending |
| 4 fC peaking time at the trim code nearest 50 ns, found by a search at each corner | trimmed_peaking_time | 49.8 ns | 50.6 ns (ss_0c) | 48.5 to 51.5 ns | met |
| pulse from 100 mV on cal_in against the sensor source's 4 fC pulse, both with cal_en high | cal_ratio | -0.276 % | -1.23 % (ss_70c) | -3 to 3 % | met |
| peaking time of that pulse less the sensor pulse's, each from its own charge's centroid | cal_peak_shift | 0.0544 ns | 0.0544 ns (tt) | -1 to 1 ns | met |
| largest move of shout within 3 us of a 100 mV step on cal_in with cal_en low, over the enabled pulse | cal_off | 0.0000223 % | 0.00123 % (ff_70c) | at most 0.5 % | met |
| ENC at 100 nA with nukar_cal attached and disabled, over the channel's ENC without it, less 1 | enc_cal | 0.426 % | 0.436 % (ff_70c) | at most 2 % | met |
| largest move of shout within 2 us of asserting cal_en at rest, 100 us after a power-up with cal_en low, over a 4 fC pulse | cal_enable | 0.0614 % | 0.172 % (ff_70c) | at most 0.5 % | met |
<!-- end of results -->

The drawn core has a sign-off of its own, `signoff run signoff/nukar_front.toml`. It passes DRC (the kit's KLayout deck and Magic's rules), LVS and extraction, and holds the charge loop's phase margin on the extracted core at every corner.

## 6. Noise

### 6.1 Noise model

The model (`model/nukar.py`) takes the equivalent noise charge as

ENC^2 q^2 = i_n^2 F_i T_p + e_n^2 F_v C^2 / T_p + F_vf A_f C^2 + (v_shaper / G)^2 q^2

where the first three terms are the charge amplifier's parallel, series and 1/f noise, C is the sensor with the amplifier's own input capacitance, and the last term is the shaper's own output noise v_shaper referred through the channel gain G (V per C of a 5 ns signal). The model bench (`benches/model_bench.py`) makes every input at the corner it runs at, on the extracted core:

- The charge amplifier block (nukar_front, nukar_bias, the sensor with its leakage and shot noise) runs .noise with `sum` held at the input voltage, as OTA1 holds it, and the current into `sum` read out. It runs at 3 and 5 pF of sensor. The difference of the two input-referred spectra holds the series noise alone, which separates e_n and A_f from C, and i_n is what remains of the 3 pF spectrum.
- The whole channel's impulse response (4 fC in 0.5 ns) gives T_p and the shape factors F_i = (1/2T_p) int h^2 dt, F_v = (T_p/2) int h'^2 dt and F_vf = int 4 pi^2 f |H(f)|^2 df, with h normalised to its peak. The shape is not the textbook CR-RC2 one, so its factors differ from 0.64, 0.85 and 3.41.
- The shaper block runs .noise with `sum` loaded by the front's admittance (a conductance and a capacitance taken at 1/(pi T_p)), its rest level and its DC current.
- The same command runs the whole channel's .noise over its 4 fC transient gain on transistors, as the enc row does, for the comparison.

The table below gives the model's inputs and terms at the five corners, from the model bench of the sign-off run of section 5. The model agrees with the transistors within 0.9 % at every corner. About 80 e of 1/f noise comes mostly from the fold sink's NMOS devices, referred to the input through M1. Below about 1 MHz the series noise rises faster than 1/f, from the bias lines' filtered noise, so the 1/f term is fitted from 1/(20 T_p) upwards, where it is the only excess.

<!-- generated by tools/doc_tables.py: model -->
| Quantity | Unit | tt | ss_0c_1v70 | ss_70c_1v70 | ff_0c_1v90 | ff_70c_1v90 |
|---|---|---|---|---|---|---|
| peaking time T_p | ns | 49.5 | 56.5 | 55.9 | 43.0 | 43.4 |
| F_i |  | 0.386 | 0.380 | 0.380 | 0.391 | 0.395 |
| F_v |  | 1.18 | 1.20 | 1.20 | 1.17 | 1.16 |
| F_vf |  | 3.29 | 3.30 | 3.31 | 3.28 | 3.27 |
| ballistic deficit of the 5 ns signal |  | 0.998 | 0.998 | 0.998 | 0.997 | 0.997 |
| i_n | pA/rtHz | 0.275 | 0.260 | 0.272 | 0.281 | 0.293 |
| e_n | nV/rtHz | 3.36 | 3.35 | 3.77 | 3.02 | 3.44 |
| A_f | 1e-12 V2 | 2.91 | 3.13 | 3.29 | 2.77 | 3.18 |
| C, sensor and amplifier | pF | 4.09 | 4.03 | 4.14 | 4.08 | 4.21 |
| parallel term | e | 238 | 238 | 248 | 228 | 240 |
| series term | e | 420 | 389 | 453 | 402 | 468 |
| 1/f term | e | 79.3 | 81.1 | 85.5 | 76.9 | 84.9 |
| charge amplifier | e | 490 | 464 | 523 | 468 | 533 |
| shaper's own noise | e | 486 | 456 | 509 | 481 | 528 |
| model ENC | e | 690 | 651 | 730 | 671 | 750 |
| transistor ENC | e | 696 | 653 | 735 | 677 | 758 |
| model less transistors | % | -0.768 | -0.400 | -0.681 | -0.881 | -1.05 |
<!-- end of model -->

### 6.2 ENC against sensor capacitance

The figure below gives the ENC at 100 nA leakage against the sensor capacitance, from the whole channel on transistors (points, hand decks of `make datasheet` on the header and cells of the model bench) and from the model (line, the model bench), both at tt with the extracted core. The model keeps the impulse response and the shaper term of the 3 pF run, while the transistor points carry the change of the pulse with the sensor. On transistors the ENC runs from 524 e at 0 pF to 1227 e at 10 pF, about 70 e/pF. The model keeps the 3 pF response, so it departs from the points toward both ends of the range.

![ENC against sensor capacitance](datasheet_enc_sensor.png)

## 7. Pulse response

The figure below shows the output for 4 and 20 fC at 0 and 100 nA leakage, from hand decks of `make datasheet` at tt with the extracted core and trim code 8. The pulse falls from the baseline, which the leakage moves down by about 110 mV, and its height does not change with the leakage.

![Output pulses](datasheet_pulses.png)

The figure below gives the peaking time and the 4 fC gain at the five corners, from the peak and channel benches of `signoff sim` in `make datasheet`, with the extracted core. With the testbench's pipeline cell the peaking time spans 43.2 to 56.8 ns, inside the 42.5 to 57.5 ns band by at least 0.7 ns at each end, because the res_high_po corner with its temperature coefficient moves every shaping resistor by about 16 % each way. A lighter cell within the load specification can put ff 0 C 1.9 V below 42.5 ns at code 8 and fail the peaking-time row there, so such a cell takes its own code at the typical corner (section 4). doc/corners.md splits each extreme corner's move into the resistor, the capacitor corner and the transistors.

### 7.1 Load

The figure below gives the peaking time and the 4 fC gain against the pipeline cell's capacitance, from the load bench at tt with the extracted core (`make datasheet`). The cell's MIM capacitor is scaled by area behind the same write switch. Against 1 pF, 0.5 to 2 pF move the peaking time by -3.8 to +5.7 ns and the gain by +3.0 to -8.1 %. A pipeline whose write bus or cells add capacitance must budget this move.

![Peaking time and gain against the load](datasheet_load.png)

![Peaking time and gain at the corners](datasheet_corners.png)

## 8. Rate behaviour

Under Poisson arrivals of 4 fC signals the model superposes the simulated 4 fC response of the channel (tt, extracted core, 20000 arrivals a rate, fixed seed). Each arrival is read just before it (the baseline left by earlier pulses) and one peaking time after it (the sample a pipeline cell at that latency holds, against the quiet baseline). Because the channel is DC-coupled and its pulse is unipolar, the mean of both follows Campbell's theorem, rate times the pulse's area, and the gain error at 1 MHz is the rate_peak_shift row (a stretch row of 1 %, missed at every corner). A readout that subtracts a baseline sample taken before each pulse removes the mean shift and keeps only the spread.

<!-- generated by tools/doc_tables.py: rate -->
| Rate | Baseline shift | Gain error | Spread (rms) |
|---|---|---|---|
| 0.1 MHz | 0.401 mV | 0.517 % | 6.00 % |
| 0.2 MHz | 0.847 mV | 1.01 % | 8.41 % |
| 0.5 MHz | 2.39 mV | 2.54 % | 13.1 % |
| 1 MHz | 4.99 mV | 5.33 % | 18.9 % |
| 1.5 MHz | 7.29 mV | 8.21 % | 23.5 % |
| 2 MHz | 9.50 mV | 11.1 % | 27.5 % |
<!-- end of rate -->

![Gain error and baseline shift against rate](datasheet_rate.png)

## 9. Power

The channel draws its power from vdd alone, bench reference included. The table below splits the idle supply current by branch, from one transient of the schematic cells at tt, 1.8 V, 27 C and trim code 8, averaged from 10 to 20 us (`make power-split`). The branch currents of the drawn core are those of its schematic, since the extraction adds capacitance only, and the total equals the power bench's 320 uW. M1 takes 46 % and the two OTAs 40 %. The bench reference only starts the constant-gm generator, so it carries 2.5 uA. The rows at zero are devices whose only path to vdd is a well or a gate.

<!-- generated by tools/doc_tables.py: power -->
| Branch               | Block  | Current (uA) | Power (uW) | Share (%) |
|----------------------|--------|-------------:|-----------:|----------:|
| generator            | bias   |        2.274 |       4.09 |       1.3 |
| vbn diode            | bias   |        2.299 |       4.14 |       1.3 |
| vbp diode            | bias   |        0.596 |       1.07 |       0.3 |
| vbnc diode           | bias   |        1.419 |       2.55 |       0.8 |
| vbs diode            | bias   |        0.598 |       1.08 |       0.3 |
| M1 replica           | bias   |        0.700 |       1.26 |       0.4 |
| M1                   | front  |       82.396 |     148.31 |      46.4 |
| fold cascode         | front  |        8.486 |      15.28 |       4.8 |
| Mf replica sink      | front  |        0.555 |       1.00 |       0.3 |
| OTA1 core            | shaper |       24.678 |      44.42 |      13.9 |
| OTA1 bias            | shaper |        4.315 |       7.77 |       2.4 |
| level shift          | shaper |        1.938 |       3.49 |       1.1 |
| level-shift tap      | shaper |        1.937 |       3.49 |       1.1 |
| stage-2 replica      | shaper |        1.026 |       1.85 |       0.6 |
| stage-2 divider      | shaper |        0.616 |       1.11 |       0.3 |
| R1 trim switch wells | shaper |        0.000 |       0.00 |       0.0 |
| C5 trim switch wells | shaper |        0.000 |       0.00 |       0.0 |
| OTA2 output          | shaper |       32.257 |      58.06 |      18.2 |
| OTA2 servo           | shaper |        4.609 |       8.30 |       2.6 |
| OTA2 bias            | shaper |        4.301 |       7.74 |       2.4 |
| trim inverters       | shaper |        0.000 |       0.00 |       0.0 |
| cal_en inverter      | cal    |        0.000 |       0.00 |       0.0 |
| switch and hold      | cal    |        0.000 |       0.00 |       0.0 |
| bench reference      | bench  |        2.510 |       4.52 |       1.4 |
| sensor return        | bench  |        0.000 |       0.00 |       0.0 |
| cal_in level         | bench  |       -0.000 |      -0.00 |      -0.0 |
| pipeline switch      | bench  |        0.000 |       0.00 |       0.0 |
| total                |        |      177.512 |     319.52 |     100.0 |
<!-- end of power -->

## 10. Modes

### 10.1 Calibration injection

A channel with cal_en high takes Cinj times a step on cal_in into `in`. Cinj is about 40 fF, so a 100 mV step injects 4 fC. It is a series pair of pfet_01v8 gate capacitors in accumulation, the same structure as C1, so that the injected charge follows the gain's k/C1 over process, where a MIM Cinj would read up to 13 % off at the capacitor corners. The cal_ratio figures of section 5 come from the schematic of nukar_cal, which leaves out the junction of Cinj's floating well to the substrate (section 11). With that junction estimated as 20 fF on the pair's common node, the calibration pulse reads 10.6 to 12.1 % below the sensor's over the five corners (11.2 % at tt), which fails the 3 % cal_ratio row. These figures come from hand runs of the calibration bench with the extracted core, on a copy of the project with the capacitor added to the cell, outside CI. The calibration is therefore relative until the cell is drawn and its extraction simulated. With cal_en low the plate is held at vdd, which `in` follows, so a disabled channel returns no supply ripple to its input and sees almost nothing of a step on the shared cal_in line.

cal_in rests at vdd. The sequence below must be kept, because enabling a channel while cal_in sits off its rest, or returning cal_in fast while a channel is enabled, injects a charge of Cinj times the offset.
1. Set cal_en on the channels to be calibrated while cal_in rests at vdd.
2. Lower cal_in by the step wanted, at most 0.5 V, over several microseconds. The shaper sees the slow edge as a small, slow baseline move.
3. Return cal_in to vdd within about 5 ns. This edge injects the calibration charge, with the sensor's sign.
4. Clear cal_en only after cal_in is back at rest.

The figure below shows the 4 fC pulse of the sensor source beside the pulse from a 100 mV edge on cal_in, both with cal_en high, from hand decks of `make datasheet` at tt with the extracted core. The calibration rows of section 5 compare the two at every corner: the pulse height (cal_ratio), the peaking time from each charge's centroid (cal_peak_shift), a step with cal_en low (cal_off), the ENC with the cell attached and disabled (enc_cal) and the charge of enabling at rest after a power-up with cal_en low (cal_enable).

![Calibration pulse beside the sensor pulse](datasheet_calibration.png)

### 10.2 Trim

The code moves every shaping time constant. A set bit takes its segment of C2 and of C5 out, in binary steps of 6.25 % of their code-8 value, and shorts its segment of R1, so the peaking time falls as the code rises. The C5 segments are switched at OTA2's inverting input and R1's at `sum`, where the OTAs hold the voltage still, and the C2 segments have their wells switched to vss. The R1 segments are set bit by bit for a flat 4 fC gain. Only one R1 switch and three switches each of C2 and C5 are on at code 8, and their on-resistance adds at most 0.08 ns to the code-8 peaking time over the corners (doc/switch_share.md). The table below gives the peaking time and gain at codes 0, 8 and 15 and the smallest one-code step from the trim bench of the same sign-off run.

<!-- generated by tools/doc_tables.py: trim -->
| Corner | Code 0 | Code 8 | Code 15 | Smallest step | Gain, code 0 / 8 / 15 |
|---|---|---|---|---|---|
| tt | 60.3 ns | 49.8 ns | 39.1 ns | 1.10 ns | 20.9 / 21.0 / 19.7 mV/fC |
| ss_0c_1v70 | 68.4 ns | 56.8 ns | 44.9 ns | 1.10 ns | 20.4 / 20.4 / 19.2 mV/fC |
| ss_70c_1v70 | 67.8 ns | 56.2 ns | 44.2 ns | 1.10 ns | 21.5 / 21.6 / 20.3 mV/fC |
| ff_0c_1v90 | 52.5 ns | 43.2 ns | 33.8 ns | 1.00 ns | 20.4 / 20.4 / 19.2 mV/fC |
| ff_70c_1v90 | 53.0 ns | 43.3 ns | 33.7 ns | 1.10 ns | 21.1 / 21.2 / 19.8 mV/fC |
<!-- end of trim -->

The gain spreads about 6 % over the codes, most of it at code 15, against the project's 1 % row, which is open (design failure note 36). A chip is trimmed by testing: the trim_search bench finds at each corner the code whose peaking time is nearest 50 ns. The table below gives the code found and its peaking time at the five corners (sign-off run) and at the three further corner crossings (`make crossings`), with code 8's peaking time beside it.

<!-- generated by tools/doc_tables.py: trim search -->
| Corner | Kind | Code found | Peaking time | Code 8 |
|---|---|---|---|---|
| tt | corner | 8 | 49.8 ns | 49.8 ns |
| ss_0c_1v70 | corner | 12 | 50.6 ns | 56.8 ns |
| ss_70c_1v70 | corner | 12 | 49.9 ns | 56.2 ns |
| ff_0c_1v90 | corner | 2 | 50.2 ns | 43.2 ns |
| ff_70c_1v90 | corner | 3 | 49.5 ns | 43.3 ns |
| ff_70c_1v70 | crossing | 3 | 49.9 ns | 43.7 ns |
| ss_0c_1v70_passives_low | crossing | 0 | 49.5 ns | 41.0 ns |
| ff_70c_1v90_passives_high | crossing | 13 | 50.6 ns | 60.0 ns |
<!-- end of trim search -->

## 11. Unmodelled terms

The kit's models do not vary the thin gate oxide over the corners (its thickness is fixed, and only the overlap capacitances scale), while its corner files give a spread of about 3.6 %. The shaper's time constants use gate capacitors (C1, C2 and C5), so on silicon the peaking time can move by about as much again beyond the corner figures of section 5, about 2 ns at the slow end. The trim spans about 20 ns around code 8, so a chip at a corner's edge takes the code that a test finds.

The floating wells of the gate-capacitor pairs (Cinj, C1 and C5) have a junction to the substrate that the kit's MOS model leaves out, and the junction lowers Cinj's injected charge and the effective C1 and C5.

Extraction is capacitance only, so the wiring resistance of the drawn core is left out. The mismatch run has 25 fixed-seed samples, which shows the spread of the pole-zero copy and the copy offset but not their far tails.

## 12. Layout

The drawn core is shown below (`make layout-png`, from the GDS that `make layout` builds with the kit's Magic generators). It is 18846 um2. Mf, its replica and the Mpz copies sit in one row with dummies, Cf and the Cpz units form a common-centroid MIM row with dummies, and M1 is drawn as 120 fingers inside a guard ring.

![nukar_front layout](nukar_front_layout.png)
