=======================
Nukar design review
=======================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it. Each finding was worked as a concrete failing case at the worst corner. The table below gives each finding, its severity, the fix taken in the design (or the reason for none) and the bench, row or run that covers it. Rows, benches and faults are named as in ``signoff/nukar.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Mf cannot carry 100 nA at tt, and at ss 0 C its gate would sit below vss, so the charge loop has no linear DC state at 100 nA.
     - serious
     - Mf sized for current (pfet_01v8_lvt 0.84/8 um, replica at 279 nA at tt): 58 mV at 100 nA at tt and at most 72 mV at any corner. M1 is an lvt device at l = 0.6, which keeps vg at 0.20 V at ss 0 C, and the replica's sink is a weak-inversion mirror that still saturates there.
     - dc bench (rows replica_gate, feedback_drop, feedback_saturation, headroom_replica_sink) at every corner; leakage, undershoot and inl at 100 nA
   * - R2
     - The charge loop's rise and OTA1's pole were missing from the time budget, so the peak landed at 63 to 76 ns.
     - serious
     - Both count as shaper poles. With them included, trim code 8 gives 49.6 ns and 20.3 mV/fC at tt.
     - peak, channel and leakage rows
   * - R3
     - The thin-oxide gate capacitance does not move across corners, so no oxide term compensates the resistor spread.
     - serious
     - Time constants use res_high_po bars at w = 0.35 um and MOS gate capacitors (C1, C2, C5). Unmodelled oxide variation goes into the datasheet.
     - peaking_time row at every corner; ``make crossings`` (doc/crossings.md)
   * - R4
     - With an open-loop reference, 14 mV of V(sum) - V(in) gives 2.08 % undershoot at 20 fC and 100 nA.
     - serious
     - OTA1's reference is in itself, with no low-pass: a quiet series resistor cannot settle within 100 us and a fast one adds parallel noise. V(sum) then follows V(in) at every frequency.
     - dc bench (row copy_offset) at every corner; undershoot_mismatch row
   * - R5
     - A follower-free output still leaves little room for a cascoded load, and the loop gain collapses at 0 nA at ff 70 C.
     - serious
     - The load is a single lvt PMOS in weak inversion, so no PMOS cascode and no vbpc port. The headroom above and below the output is a row of its own.
     - dc bench (headroom_load, headroom_cascode, headroom_fold); gain_shift row at ff 70 C
   * - R6
     - C1's floating common node stays near threshold for a long time after power-up, and .op hides it.
     - serious
     - The common node returns to vss through a diode-connected lvt device, which discharges it within microseconds of the ramp. Every gate capacitor keeps 0.4 V of overdrive at rest.
     - powerup bench (rows powerup_pulse, powerup_peak); dc bench (capacitor_overdrive); gain_shift row at ss 0 C
   * - R7
     - At the crossings of passives against transistors the peaking time leaves its band.
     - serious
     - The crossings are run before layout and recorded, misses included.
     - ``make crossings`` (doc/crossings.md), run outside CI
   * - R8
     - M1 drawn ten times too narrow still leaves ENC under 1000 e, so that fault is not caught.
     - serious
     - The planted fault is M1's bias mirror at a tenth of its ratio (the local diode drawn ten times too wide), which collapses M1's current.
     - faults input_bias against the enc row and input_bias_model against the model's own ENC row
   * - R9
     - The model takes its noise from the charge amplifier only and misses the shaper's own noise.
     - minor
     - The model carries the shaper's .noise as a term of its own, from a run of the shaper block loaded at sum by the front's admittance.
     - model row model_enc (enc_error_pct) at every corner; the model bench prints enc_amplifier_e and enc_shaper_e
   * - R10
     - The power budget left bias branches out.
     - minor
     - Every branch is budgeted, 300 uW at most at tt.
     - power row; the datasheet's table of power per branch

2. Findings on the first cut
============================

The landed first cut was reviewed from its netlists, its waveforms, a noise breakdown by device, the peak bench with the kit's corner files mixed by hand and an operating-point read at the five corners. The table below gives each finding with the repair now in the cells and the row or run that covers it. Figures are from ``signoff run signoff/nukar.toml`` with nukar_front extracted, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The 1.25 % segments of R2 and R4 were res_high_po bars of negative length, which ngspice replaces with 1 mOhm.
     - serious
     - Every bar is at least 0.5 um long (the shortest is 1.08 um). R2 is one fixed bar and the trim segments sit in R4 and R5.
     - ``make bar-tests`` (tests/check_bars.py over cells/, with five known-answer cases); trim bench
   * - L2
     - The trim switches worked as lone PMOS devices at the 1.0 to 1.6 V nodes, and about 6 ns of the pulse rested on their capacitance and on-resistance.
     - serious
     - The code trims R4 and R5 together at inn, where OTA2 holds the voltage still. Each switch is a PMOS sized in proportion to its segment, with a dummy of its own size on the complementary bit, so inn sees the same capacitance at every code. The 4 fC gain moves by at most 0.8 % over the code.
     - trim bench, rows trim_order and trim_gain_spread at every corner
   * - L3
     - The peaking time spanned 42.6 to 59.0 ns over the corners, because the transistor-dependent share moved further than the resistors.
     - serious
     - A constant-gm generator in weak inversion on a res_high_po bar feeds every gm-setting mirror, the switches are out of the time constants and the charge loop is faster. The row holds at every corner (42.7 to 57.3 ns in the run behind the README). doc/corners.md gives (alpha - rho) A as +1.07 ns at ss 70 C, outside the plan's 0.6 ns, and -0.30 ns at ff 0 C. The row still holds because the tt peaking time sits 0.4 ns below 50 ns, and ss 0 C (57.3 ns) and ff 70 C (42.7 ns) are now the tightest corners.
     - peaking_time and powerup_peak rows; generator_current row; ``make corners`` (doc/corners.md)
   * - L4
     - The charge loop transferred a quarter of the charge after the shaper had peaked, and the 4 fC gain moved by 9.8 % and 8.4 % for 1 pF more or less sensor.
     - serious
     - M1 is 600/0.65 um at 83 uA, and the cascode branch carries 8.4 uA so the fold pole no longer slows the rise. The move is now 5.4 to 6.3 % against 5 %. The row needs about 110 uA in M1, which does not fit the 350 uW budget; it stays pending with its attempts in doc/failures.md (note 12).
     - sensor bench, row sensor_gain_change (pending)
   * - L5
     - OTA2's load cascode sat in triode at rest at ss 70 C, and the headroom rows read a floor at rest and missed OTA2's input devices at the peak.
     - serious
     - Every headroom row is now the least V_DS - V_DSAT over a device group (charge amplifier, replica, OTA1, OTA2, level shift, bias), at rest and over a 20 fC, 100 nA transient. OTA2's load is wider and its input pair moved to nfet_01v8. xm7 still keeps only -0.7 to 62 mV at rest with no leakage at tt and the ss corners, and the input pair 40 to 47 mV at the ss peaks, because shout's rest is pinned between xm7's room and INL at ss 0 C (note 13).
     - dc bench, rows headroom_* (headroom_ota2 and headroom_ota2_peak pending)
   * - L6
     - OTA1's output mirror, the level-shift source and OTA2's xm3 were at the edge of saturation.
     - minor
     - OTA1's mirror and cascodes were re-biased, OTA2's xm3 was removed, and the level-shift tap moved to 0.62 of R1 (xmlo keeps 62 mV at the ff 70 C peak). OTA1's folding source xm5 keeps 90 mV at rest at ss 0 C and its cascode xm7 41 mV at the ss 70 C peak; one trades against the other through xm15.
     - dc bench, rows headroom_ota1, headroom_ota1_peak (pending), headroom_level_shift, headroom_level_shift_peak
   * - L7
     - ENC was 683 e at tt and 755 e at ff 70 C against the 700 e stretch row.
     - serious
     - M1 at four times the width and 30 % more current, the fold sink degenerated further, and xmlo's gate filtered. ENC is 678 e at tt and 737 e at ff 70 C on the extracted core, so the stretch row is still missed at the hot corners. The level-shift tap's move for L6 costs about 30 e there. The enc bench prints each block's share of the output noise power.
     - enc row, enc_stretch (stretch), noise_share_sum row; the shares as figures of the enc bench
   * - L8
     - The input_bias fault failed enc through lost gain, not through noise.
     - minor
     - A second fault leaves the fold sink's bias-line filter out. The 4 fC pulse stays at 84 mV and ENC rises to 1231 e at tt (signoff sim of the enc bench on a patched copy).
     - fault bias_filter against the enc row
   * - L9
     - stab_csa's margin hid the low loop gain.
     - minor
     - stab_csa also prints the loop gain at 3 MHz, now 10.3 to 11.6 dB on the extracted core (9.1 dB in the first cut).
     - stab_csa bench, figure loop_3mhz_db

3. Findings on the revised plan
===============================

The revised plan was reviewed once more before this work. The table below gives each finding and where it is met.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - A series switch at the shaper's nodes cannot be both small and low-ohmic, so a tenth-of-segment rule costs 32 to 48 ns.
     - serious
     - The switches sit at inn, carry no signal swing, and are sized so that their on-resistance is about 0.6 of their segment's, in the same share for R4 and R5. What they leave counts in the active share of doc/corners.md.
     - trim bench; ``make corners``
   * - P2
     - The peaking budget did not add up and wrongly dismissed a bias whose gm tracks 1/R.
     - serious
     - The constant-gm generator is built. Its current follows n UT ln(8)/R from 0.94 to 1.46 uA over the corners.
     - generator_current row; peaking_time row; doc/corners.md
   * - P3
     - The drawn core's stability row could not be measured on the core alone.
     - serious
     - nukar_front has separate ports out and fbout, joined in nukar_channel, and both stab_csa benches put the Tian probe between them with the bias and the shaper as schematic around the extracted core.
     - pm_csa in signoff/nukar_front.toml and signoff/nukar.toml
   * - P4
     - Faults planted inside the drawn core would no longer reach the simulation.
     - serious
     - pz_copy_count patches the schematic and the layout script and remakes the layout; input_bias and bias_filter are planted in nukar_bias, where the filters and the mirror diode now live.
     - faults pz_copy_count, input_bias, bias_filter; mpz_gate_net in signoff/nukar_front.toml

4. Findings on the corner, layout and model work
================================================

The landed channel was reviewed once every row of the specification held at the five corners on the extracted core. The table below gives each finding, the state of its repair and the bench or row that covers it. Figures are from ``signoff sim`` of the named bench with nukar_front extracted, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - 10 mV at 1 MHz on vdd gives about 250 mV at shout with the sensor returned to ground, 78 mV with it returned to vdd.
     - serious
     - Repaired. The filters of vbp, vbnc and the level shift's gate return to vdd through pfet_01v8 devices in accumulation, OTA1's input pair has its body on tail, and stage 2's reference filter is split between vss and vdd (failure notes 25 to 27). The largest gain is -0.15 to -0.94 dB over the corners with the sensor returned to vdd, after the calibration cell and a smaller vr2 filter (M4), and about 39 dB with it returned to ground. The margin is least at ss 70 C, and the crossings read -0.29 to -1.13 dB.
     - supply bench, row supply_rejection
   * - S2
     - 20 fC into a strip with a third of its capacitance to its neighbour gives 7.5 % of the pulse in the neighbour.
     - serious
     - Not yet repaired. The crosstalk bench gives 5.6 % at the struck peak at tt (5.4 to 5.8 % over the corners, 6.06 % before the filters returned to vdd). M1 at 111 uA with Cf at 257 fF gave 4.5 to 4.7 % but was not kept (failure note 24).
     - crosstalk bench, row crosstalk (pending)
   * - S3
     - M1 draws 44 % of the power while the charge loop is starved; OTA2's pull-up and the bench reference take more than they need.
     - serious
     - In part. The bench reference is 2.5 uA and the bias lines carry 14 uA in all, which gives back 21 uW (320 uW at tt). OTA2's pull-up keeps its current, because its pole on the load is part of the pulse (T1). The faster charge loop is the next step.
     - rows power_budget, sensor_gain_change (pending)
   * - S4
     - OTA1's and OTA2's headroom rows fail at ss 70 C, because the NMOS gate capacitors pin v1 and shout high.
     - serious
     - Repaired. C1, C2, C5 and the reference capacitor are pfet_01v8 devices in accumulation, whose knee lies 0.24 to 0.38 V above their well, so v1 and shout rest where the stages need them. shout rests near 0.71 vdd from a divider on vdd and vrep. OTA2's cascode bias tracks its load over temperature and its cascode is twice as wide. The least figures over the corners are 110 mV (OTA1 at rest), 72 mV (OTA1 at the peak), 110 mV (OTA2 at rest, 116 mV at ss 70 C) and 61 mV (OTA2 at the peak).
     - rows headroom_ota1, headroom_ota1_peak, headroom_ota2, headroom_ota2_peak, capacitor_overdrive
   * - S5
     - OTA2's input device xm1 is one 2/0.25 um unit, so inn - vr2 has a sigma of 7.2 mV.
     - serious
     - Not repaired. The row is in place and reads 5.9 mV. Three larger pairs reached 2.3 to 3.2 mV, but each cost stage 2 its speed or its room at the peak (failure note 32).
     - row ota2_offset (pending)
   * - S6
     - The trim covers about 1 ns a side while the resistor corner moves the peaking time by about 15 %.
     - serious
     - Repaired. The code moves R1, C2 and C5 together over about 20 ns around code 8, and the trim search finds a code within 48.5 to 51.5 ns at the five corners and the crossings (datasheet section 10.2). The 4 fC gain spreads about 6 % over the codes, most of it at code 15 (failure note 36).
     - rows trimmed_peaking_time, trim_order, trim_gain_spread (pending); bench trim_search; make crossings; crossing:peaking_time (pending, code 8)
   * - S7
     - The drawn core is 233.5 x 80.7 um with its ports inside the cell, so it cannot be stepped at a strip pitch.
     - serious
     - Not yet repaired.
     - layout of the column, to come
   * - S8
     - No substrate contact near M1 or the wells at in and sum.
     - minor
     - Not yet repaired.
     - DRC and LVS of the redrawn core, to come
   * - S9
     - The Mf row is not centred on Mf, and the risers cross Mf and the replica only.
     - minor
     - Not yet repaired.
     - undershoot over mismatch on the redrawn core, to come
   * - S10
     - The shaper gives about half of the output noise; ENC is 737 e at ff 70 C against the 700 e aim.
     - minor
     - Not yet repaired.
     - enc_stretch (stretch row)
   * - S11
     - OTA1's cascode bias comes from a strong-inversion diode, so its split of room moves the wrong way with temperature.
     - minor
     - Repaired. vbpc is a diode at the cascode's density over a poly bar, whose drop rises with absolute temperature as the folding sources' saturation voltage does (failure note 30).
     - headroom_ota1 rows
   * - S12
     - A DC-coupled unipolar channel cannot meet 1 % peak shift at 1 MHz; the mean shift is rate times the pulse area.
     - minor
     - None in this channel. The datasheet gives the rate curve, and the row stays a stretch row.
     - model bench, rate_peak_shift (stretch)

5. Findings on the second revision of the plan
==============================================

The revised plan for the supply, headroom, modes and column work was reviewed before that work. The table below gives each finding and where it will be met.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1
     - A wider resistor trim with pfet_01v8 switches moves code 8 to about 58.3 ns at ss 0 C and 42.0 ns at ff 70 C.
     - serious
     - Repaired. The trim's direction puts one R1 switch (lvt, 4 um) and three switches each of C2 and C5 on at code 8. The C segments add only R_on times their capacitance, and the on switches' share of the code-8 peaking time is 0.015 to 0.079 ns over the corners. Wide R1 switches on sum would have lowered stage 1's feedback factor (failure note 34).
     - rows peaking_time and trim_order; make switch-share (doc/switch_share.md); the trim bench prints code 8 at every corner
   * - Q2
     - A MIM injection capacitor reads up to 13 % off at the capacitor corners.
     - serious
     - Repaired. Cinj is a series pair of pfet_01v8 gate capacitors like C1, so Cinj/C1 holds over process.
     - row cal_ratio (calibration bench), with cal_peak_shift and enc_cal (calibration_enc bench)
   * - Q3
     - The low-power setting moves the peaking time out of the band.
     - serious
     - To come with the low-power setting and its correction segment.
     - peak_low bench
   * - Q4
     - The pipeline switch measures 7.8 kOhm at 0.9 V at ss 0 C, where the 20 fC peak lands.
     - serious
     - Repaired. The bench's cell has a write switch of lvt devices, at most 0.70 kOhm from 0.7 to 1.55 V at ss 0 C, which is the load the datasheet specifies. INL on the cell's capacitor is at most 0.25 %.
     - rows inl and inl_stored
   * - Q5
     - The low-power setting lowers the CSA's headroom, and toggling it moves in by about 37 mV.
     - minor
     - To come with the low-power setting.
     - low-power rows, mode-change bench
   * - Q6
     - A PMOS inversion capacitor on a bias line keeps only 1.1 to 2.1 pF of 3.8 pF.
     - minor
     - Repaired. The filters on vdd are pfet_01v8 devices in accumulation, gate at vdd and well on the line, which keep 3.0 to 4.8 pF over the corners. The bias lines' share of the output noise is 0.25 to 0.27 %.
     - supply bench; enc noise shares
   * - Q7
     - Enabling calibration while cal_in sits off its rest injects 20 fC.
     - minor
     - Repaired, with a change to the plan. Holding the plate at vss put 40 fF of ground return on in and raised the supply gain to +5.8 dB at tt (failure note 37), so the plate rests at vdd and cal_in rests at vdd, falls slowly and injects on its fast edge back. The datasheet gives the sequence, the bench follows it, and enabling at rest after power-up moves shout by under 0.5 % of a 4 fC pulse.
     - rows cal_off, cal_enable and supply_rejection; fault cal_hold

6. Findings on the supply and charge-loop work
==============================================

The channel was reviewed again after the supply and crosstalk benches had landed. The table below gives each finding and its state. Figures are from ``signoff run signoff/nukar.toml`` with nukar_front extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - Stage 2's pole rides on the load: the 4 fC pulse peaks at 45.8, 49.6 and 55.2 ns into 0.5, 1 and 2 pF at tt, and the MIM cell moves with the capacitor corner.
     - serious
     - The load is specified rather than buffered: the 1 pF cell with a write switch of at most 2 kOhm over the output range. The load bench gives the peaking time and gain against the cell's capacitance, and the datasheet plots them. The MIM term stays in the peaking budget.
     - load bench (no row); row inl_stored
   * - T2
     - Moving current into M1 before any left the shaper took 393 uW and the ff 70 C peak to 42.3 ns.
     - serious
     - The bench reference is now 2.5 uA and the bias lines carry 14 uA, so the channel draws 320 uW at tt with M1 unchanged. The faster charge loop is the next step.
     - power_budget; corner split; sensor and crosstalk rows (pending)
   * - T3
     - The kit's poly moves with the transistor corners as well, through its width, and the bars' substrate capacitance does not enter the pulse.
     - minor
     - Taken into the budget. ``make corners`` now splits each extreme corner's move into the resistor, the capacitor corner and the transistors, and names the term that holds code 8 back from 43.0 to 57.0 ns.
     - doc/corners.md
   * - T4
     - S1, S4, S5, S11, Q4 and Q6 were untouched.
     - serious
     - S1, S4, S11, Q4 and Q6 are repaired (section 4 and 5 above). S5 is not (row ota2_offset).
     - supply, dc and offset rows
   * - T5
     - The datasheet named a supply plot that no commit carried.
     - minor
     - ``make datasheet`` draws doc/datasheet_supply.png and doc/datasheet_load.png, both committed.
     - datasheet

7. Findings on the third revision of the plan
=============================================

The plan's first answer to T1, a PMOS follower driving the load, was reviewed before the work. The table below gives each finding and how the plan was fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - A PMOS follower does not fit below the telescopic OTA2 at either ss corner.
     - serious
     - No buffer. OTA2 stays telescopic, and its levels were moved instead (S4).
     - rows headroom_ota2 and headroom_ota2_peak
   * - U2
     - A 15 uA follower adds 3 to 6.5 ns and still moves with the load.
     - serious
     - No buffer; the load is specified (T1).
     - load bench
   * - U3
     - The stored sample is not shout: INL at the cell's capacitor was 2.33 % at ss 0 C and 100 nA, because of the bench's transmission gate.
     - serious
     - The cell's write switch is lvt, at most 0.70 kOhm over 0.7 to 1.55 V at ss 0 C. The inl, channel and peak benches also print their figures at the cell's capacitor.
     - row inl_stored
   * - U4
     - A buffer and a folded-cascode OTA2 would take 375 to 390 uW.
     - serious
     - No buffer. The current that the bench reference and the bias gave back (21 uW) is left for the charge loop.
     - power_budget

8. Findings on the modes work
=============================

The calibration cell and the wide trim were checked against the rows of the specification as they landed. The table below gives each finding and its state. Figures are from ``signoff run signoff/nukar.toml`` with nukar_front extracted, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - Only about half of the peaking time rests on the shaper's R and C (P = 24 ns at tt in doc/corners.md), so a trim of every time constant by 18 % moves it by about 4.4 ns, short of the 7 ns at the extreme corners and the 9.6 ns at the crossings.
     - serious
     - The C2 and C5 segments span -44 to +50 % of their code-8 value, with R1 following for the gain. Code 0 to 15 spans about 21 ns at tt.
     - rows trimmed_peaking_time and trim_order; make crossings
   * - M2
     - R1's trim switches on sum, sized for their share, put about 170 fF beside Cpz and cut the pulse 6 %.
     - serious
     - Repaired by reversing the trim, so that one 4 um switch is on at code 8 (failure note 34).
     - make switch-share; rows peaking_time and function
   * - M3
     - The C5 switches' channels on inn change OTA2's feedback factor with the code, and the gain spreads 6.0 to 6.6 % over the codes.
     - serious
     - Not repaired. Dummies that hold inn's capacitance cost the short-side range (failure note 36).
     - row trim_gain_spread (pending)
   * - M4
     - The calibration plate held at vss returns 40 fF of in to ground, +5.8 dB of supply gain at tt.
     - serious
     - Repaired by resting the plate and cal_in at vdd (failure note 37). The supply row then read +0.05 dB at ss 70 C with the trim's segments, and vr2's filter was made smaller in the same split, which gives -0.15 dB there.
     - row supply_rejection
   * - M5
     - With the hold device left out, a step on cal_in reaches in only through the off switch, under 0.003 % of a pulse, so no row on the step alone sees it. Power-up leaves the floating plate 1.1 to 1.6 V away from its rest, and enabling then injects many times a 4 fC pulse.
     - serious
     - The calibration_enable bench asserts cal_en at rest 100 us after a power-up with cal_en low, and its row holds the move of shout to 0.5 % of a 4 fC pulse.
     - row cal_enable; fault cal_hold
   * - M6
     - A lighter pipeline cell reads 42.4 ns at ff 0 C, code 8. Cinj's unmodelled well junction puts cal_ratio about 11 % low.
     - serious
     - Not repaired. Datasheet sections 4, 10.1 and 11 state both.
     - hand runs outside CI
