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
     - peaking_time row at every corner; the corner-crossing run (not built yet, listed as pending)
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
     - corner-crossing make target (not built yet, listed as pending)
   * - R8
     - M1 drawn ten times too narrow still leaves ENC under 1000 e, so that fault is not caught.
     - serious
     - The planted fault is M1's bias mirror at a tenth of its ratio (the local diode drawn ten times too wide), which collapses M1's current.
     - fault input_bias against the enc row
   * - R9
     - The model takes its noise from the charge amplifier only and misses the shaper's own noise.
     - minor
     - The model carries the shaper's .noise as a term of its own.
     - model row enc_error_pct (the model is not built yet, listed as pending)
   * - R10
     - The power budget left bias branches out.
     - minor
     - Every branch is budgeted, 300 uW at most at tt.
     - power row
