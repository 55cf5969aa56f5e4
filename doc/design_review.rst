Design review
=============

The plan was reviewed twice before transistor work: the first review of the
requirements and the plan, and a second review of the fixed plan. Neither review ran
a simulation. The tables keep each finding with the run that covers it. Figures in the first two
tables were taken on the schematic at the corner named (``signoff sim ... --schematic``)
when each finding was closed, before the core was drawn. The circuit has changed since,
and its current figures are in the README's table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 8 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, figure now
   * - 1
     - Cc into X is positive feedback
     - Any corner and load: X follows the tap, so Cc current at X has the opposite
       sign to the RGM current and drives VG the wrong way.
     - critical
     - Cc runs from VOUT into XC, the source of the Z pull-copy cascode.
     - loop (phase_margin, both cuts), startup, load_step. Smallest margin
       46.8 deg (ff_hot, 1 mA); start-up 2.15 us at tt (2.90 us at ss_cold, the worst).
   * - 2
     - Loop measured at the wrong node, fast local loop
     - Breaking at FB leaves the local VOUT, Cc, XC, VG loop closed and unseen.
     - major
     - Tian's method at VG and at FB, smallest margin over every crossing; NC bypass,
       16 uA XC bias and a 1.5 pF VOUT-to-VG capacitor keep the local loop at 45 degrees.
     - loop at every load and corner, VG cut: smallest 46.8 deg (ff_hot, 1 mA), 48.0 deg at tt.
   * - 3
     - Input-pair stack breaks the headroom rule
     - ss, -40 C, 2.1 V: a PMOS mirror diode above a native pair needs 2.02 V.
     - major
     - Native pairs fold into PMOS sources and a native low-side mirror.
     - headroom (amp_headroom) at ss_cold: 320 mV of margin (stacks hold down to 1.78 V), X-stage translinear
       ratio 0.23 of its 3.3 V value there; dropout 132.9 mV at 10 mA, ss_cold.
   * - 4
     - Core offset budget leaves out two terms
     - Loads and the X stage against its Z copies add 17 and 28.6 mV um.
     - major
     - 50 um2 per matched device, loads in strong inversion, low X-stage current.
     - vout_accuracy_mismatch (30 samples): 2.01% at ff_hot, 3.3 V, sample 13, missed and listed in
       signoff/pending. The core_offset bench comes
       with the layout.
   * - 5
     - No-load margin too thin
     - ff_hot with the divider alone: output pole near the unity-gain frequency.
     - major
     - Cc of 15 pF; the 0 mA margin is printed by the loop bench.
     - loop, phase_margin_0ma_deg: 54.3 deg (ss_cold), 56.2 deg (tt), 65.8 deg (ff_hot).
   * - 6
     - Undershoot budget does not add up
     - tt, 0 to 10 mA in 100 ns: the gate must move about 0.55 V.
     - major
     - Cc/Cg raised (15 pF against a 1.2 mm pass device of about 1.6 pF and Cd of 1.5 pF).
     - load_step, undershoot: 136.0 mV at tt, 121.9 at ss_cold, 152.9 at ff_hot (missed,
       listed in signoff/pending).
   * - 7
     - Line and load error exceed their budget
     - VG tracks VIN, so line change lands on uncascoded Z copies.
     - major
     - X push and both Z copies cascoded.
     - line_load at 2.1 and 3.3 V: worst 0.21% (ff_hot, 3.3 V); line and load regulation printed.
   * - 8
     - Power-down leaves gates floating
     - EN low, 3.3 V, ff, 85 C: an undriven push gate feeds X, RGM and REF.
     - major
     - ENB drives every gate to its rail and opens the native sources.
     - power_down at ff_hot: 0.041 uA.
   * - 9
     - Enable disturbs the shared reference
     - Every enable: X driven low pulls 40 uA through the 2 kOhm reference source.
     - minor
     - X clamped within 0.4 V of REF by push and pull current limiters.
     - startup prints ref_sag_mv: 19.4 mV at tt (22.1 ss_cold, 14.1 ff_hot).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36 30

   * - #
     - Case
     - Result
     - Fix or reason
     - Test or run, figure now
   * - 1
     - The XC pole near gm/Cc leaves the local loop short of margin under load.
     - held: 27.5 degrees at 3 mA, tt, with Cc alone.
     - 1.5 pF from VOUT to VG, NC bypass and 16 uA XC bias (see doc/failures.md).
     - loop, VG cut: smallest 46.8 deg (ff_hot, 1 mA), 48.0 deg at tt.
   * - 2
     - A break at VG alone cannot see the regulation loop's own margin.
     - held as a gap in the bench.
     - The loop bench also cuts at FB with Cc closed; phase_margin is the smaller.
     - loop, FB cut: smallest 83.6 deg (ff_hot, 0.1 mA).
   * - 3
     - A second load step soon after a release can exceed the undershoot limit.
     - held: 266 mV at tt before the VG clamp.
     - A VG clamp in the enable block: a replica a tenth of the pass array sets the VG
       at which the pass carries about 1.5 uA, and a comparator with VG on a gate sinks
       current from VG above that level.
     - load_step repeats the step 0.2, 0.5, 1, 2 and 3 us after each release and
       reports the worst: worst repeated step 133.7 mV at tt, 120.5 at ss_cold,
       151.8 at ff_hot; the first step is the worst at every corner.
   * - 4
     - Signed error figures with only an upper limit let large negative errors pass.
     - held for the plan's wording.
     - vout_error_pct and every error figure are printed as magnitudes; the core_offset
       bench (with the layout) must print a magnitude too.
     - line_load prints the largest magnitude over its load and line sweeps, duty_cycle
       the largest over its settled windows; vout_accuracy and its mismatch row read it.
   * - 5
     - No bench makes the inrush limit act.
     - held.
     - The inrush bench overloads VOUT held at 0, 0.6, 1.2 and 1.7 V; project rows
       hold the limit between 20 and 60 mA and its ripple under 5%.
     - inrush: limited current 23.9 mA (ss_cold) to 49.9 mA (ff_hot), ripple at most
       0.43%.
   * - 6
     - Judging headroom by offset alone misses a collapsing bias stack.
     - partly held.
     - The headroom bench also requires every watched branch to keep 90% of its 3.3 V
       current and a nulled Z current. The X stage is watched through its translinear
       ratio because its current follows VIN by design; that exception stays open.
     - headroom at ss_cold: 320 mV of margin (stacks hold down to 1.78 V), X-stage translinear
       ratio 0.23 of its 3.3 V value there.

Review of the first built regulator
-----------------------------------

Figures are from the clean-clone CI run of commit c2ec451 (core extracted) unless a
``signoff sim ... --schematic`` run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, figure now
   * - 10
     - Re-enable from a charged output drove VOUT to VIN (3.30 V at ff_hot).
     - critical
     - VG held at VIN until the core's ready signal; bias lines boosted to their own
       levels until ready; soft-start on Y2 from halfway between FB and REF; output sink.
     - reenable (EN low 0.3 and 20 us, 0, 1 and 10 mA): peak 1.94% at ff_hot (1.94%
       ss_cold, 1.24% tt), back within 2% in 2.41 us at worst, met. The kick clamp and the
       raised NC level fixed the last 7.4% (doc/failures.md).
   * - 11
     - Enabling into the divider alone overshot 32% at ff_hot, VG rang under the clamp.
     - critical
     - The same sequence; the clamp is off until release and sinks 3 uA at most, its
       sink at its diode's length.
     - startup at 0 and 10 mA: 3.0% at ss_cold with the divider alone, 2.53 us, met;
       ff_hot and tt below 0.001%. clamp_stability (0.2 uA step into VG while the clamp holds it): second
       peak 0% at every corner, extracted core (``signoff sim``).
   * - 12
     - A supply ramp with EN tied high overshot 10 to 12% at ss_cold.
     - major
     - Ready gating and the output sink.
     - supply_ramp (1 and 10 us, 0, 1 and 10 mA): 5.32% at ff_hot with 10 mA on the
       10 us ramp, missed and listed (2.12% ss_cold); the loop winds VG down in dropout
       (doc/failures.md).
   * - 13
     - A 10 to 0 mA release overshot 267 mV at ss_cold and nothing pulled VOUT down.
     - major
     - Output sink, 200 times the X push current beyond a 1.5% band; project row.
     - load_step release: 280.8 mV at ss_cold, 201.7 mV at tt, missed and listed after
       three attempts; the sink shortens the recovery but acts after the peak
       (doc/failures.md).
   * - 14
     - Start-up at ss_cold rode on a bias overshoot and had no margin.
     - major
     - Designed sequence: kick through a resistor, boosted lines, integrating ready,
       soft-start, 10 uA VG pull-down while VOUT is low.
     - startup at 1 mA: 2.34 us and 2.1% at ss_cold (2.45 us tt, 2.11 us ff_hot), met,
       after the kick clamp and the raised NC level; bias_start 0.64 us at ss_cold
       (schematic parts).
   * - 15
     - Benches started from the easy state and x_loop and headroom had the wrong loads.
     - minor
     - New reenable and supply_ramp benches, startup at 0 and 10 mA, release and duty
       cycle peaks; x_loop loads Z with the pass array, Cd and Cc; headroom holds Z at the
       10 mA gate level.
     - x_loop 56.1 deg at tt (63.5 ss_cold, 65.7 ff_hot); headroom 280 mV at ss_cold.
