Design review
=============

The plan was reviewed twice before transistor work: the first review of the
requirements and the plan, and a second review of the fixed plan. Neither review ran
a simulation. The tables keep each finding with the run that covers it. The figures in every table are
from the ``signoff run`` of the netlists of commit 6fedda1, with the core extracted, unless another run is
named.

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
       48.43 deg (tt, 0.4 mA); start-up at 1 mA 1.53 us at tt (2.56 us ss_cold, 1.87 us
       ff_hot).
   * - 2
     - Loop measured at the wrong node, fast local loop
     - Breaking at FB leaves the local VOUT, Cc, XC, VG loop closed and unseen.
     - major
     - Tian's method at VG and at FB, smallest margin over every crossing; NC bypass,
       16 uA XC bias and a 1.8 pF VOUT-to-VG capacitor keep the local loop at 45 degrees.
     - loop at every load and corner, VG cut: smallest 48.43 deg (tt, 0.4 mA), 50.10 deg
       at ss_cold and 48.79 deg at ff_hot; 47.76 deg at slow, 85 C, 3.3 V.
   * - 3
     - Input-pair stack breaks the headroom rule
     - ss, -40 C, 2.1 V: a PMOS mirror diode above a native pair needs 2.02 V.
     - major
     - Native pairs fold into PMOS sources and a native low-side mirror.
     - headroom (amp_headroom) at ss_cold: -160 mV since its branch check was mended (the
       folding cascode currents drift below 90% at 2.26 V), listed in signoff/pending;
       dropout 140.7 mV at 10 mA, ss_cold.
   * - 4
     - Core offset budget leaves out two terms
     - Loads and the X stage against its Z copies add 17 and 28.6 mV um.
     - major
     - 50 um2 per matched device, loads in strong inversion, low X-stage current.
     - vout_accuracy_mismatch (30 samples): 0.95% at ff_hot, 3.3 V, sample 15, met;
       core_offset 6.56 mV at worst (ss_cold sample 20) against 9 mV.
   * - 5
     - No-load margin too thin
     - ff_hot with the divider alone: output pole near the unity-gain frequency.
     - major
     - Cc of 15 pF; the 0 mA margin is printed by the loop bench.
     - loop, phase_margin_0ma_deg: 56.74 deg (ss_cold), 56.97 deg (tt), 62.11 deg (ff_hot).
   * - 6
     - Undershoot budget does not add up
     - tt, 0 to 10 mA in 100 ns: the gate must move about 0.55 V.
     - major
     - Cc/Cg raised (15 pF against a 1.2 mm pass device of about 1.6 pF and Cd of 1.8 pF).
     - load_step, undershoot: 147.6 mV at tt, 137.8 at ss_cold, 167.4 at ff_hot (missed,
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
     - power_down at ff_hot: 0.046 uA.
   * - 9
     - Enable disturbs the shared reference
     - Every enable: X driven low pulls 40 uA through the 2 kOhm reference source.
     - minor
     - X clamped within 0.4 V of REF by push and pull current limiters.
     - startup prints ref_sag_mv: 35.9 mV at tt (21.1 ss_cold, 27.3 ff_hot). The current
       out of REF peaks at 21.8 uA while the output ramps (fast, 27 C, 3.3 V, startup at
       the crossings), above the planned 20 uA, and stays under 5 uA in load steps.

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
     - 1.8 pF from VOUT to VG, NC bypass and 16 uA XC bias (see doc/failures.md).
     - loop, VG cut: smallest 47.76 deg (slow, 85 C, 3.3 V, 0.4 mA).
   * - 2
     - A break at VG alone cannot see the regulation loop's own margin.
     - held as a gap in the bench.
     - The loop bench also cuts at FB with Cc closed; phase_margin is the smaller.
     - loop, FB cut: smallest 80.30 deg (ff_hot, 0.1 mA).
   * - 3
     - A second load step soon after a release can exceed the undershoot limit.
     - held: 266 mV at tt before the VG clamp.
     - A VG clamp in the enable block: a replica a tenth of the pass array sets the VG
       at which the pass carries about 1.5 uA, and a comparator with VG on a gate sinks
       current from VG above that level.
     - load_step repeats the step 0.2, 0.5, 1, 2 and 3 us after each release and
       reports the worst: worst repeated step 143.1 mV at tt, 135.2 at ss_cold,
       166.5 at ff_hot; the first step is the worst at every corner.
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
     - inrush: limited current 24.4 mA (tt) to 54.4 mA (ff_hot), ripple at most 0.20%.
   * - 6
     - Judging headroom by offset alone misses a collapsing bias stack.
     - partly held.
     - The headroom bench also requires every watched branch to keep 90% of its 3.3 V
       current and a nulled Z current. The X stage is watched through its translinear
       ratio because its current follows VIN by design; that exception stays open.
     - headroom at ss_cold: -160 mV since the branch check was mended (it compared each
       vector with itself); the X stage is still watched through its translinear ratio,
       which stays open with the X-stage bias.

Review of the first built regulator
-----------------------------------

Figures are from the ``signoff run`` of the netlists of commit 6fedda1 (core extracted) unless a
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
     - reenable (EN low 0.3, 1.5, 3, 6 and 20 us, 0, 1 and 10 mA): peak 1.70% at tt
       (0.85% ss_cold, 0.01% ff_hot), back within 2% in 2.58 us at worst, met. The kick clamp and the
       raised NC level fixed the last 7.4% (doc/failures.md).
   * - 11
     - Enabling into the divider alone overshot 32% at ff_hot, VG rang under the clamp.
     - critical
     - The same sequence; the clamp is off until release and sinks 3 uA at most, its
       sink at its diode's length.
     - startup at 0 and 10 mA: 2.53% at tt with the divider alone, 2.65 us at ss_cold
       with 10 mA, met; ss_cold and ff_hot below 0.01%. clamp_stability (0.2 uA step into VG while the clamp holds it): second
       peak 0% at every corner, extracted core (``signoff sim``).
   * - 12
     - A supply ramp with EN tied high overshot 10 to 12% at ss_cold.
     - major
     - Ready gating and the output sink.
     - supply_ramp (1 and 10 us, 0, 1 and 10 mA): 3.34% at ff_hot (1.16% tt, 0.01%
       ss_cold), met since the GN clamp (doc/failures.md, start-up at the crossings).
   * - 13
     - A 10 to 0 mA release overshot 267 mV at ss_cold and nothing pulled VOUT down.
     - major
     - Output sink, 200 times the X push current beyond a 1.5% band; project row.
     - load_step release: 287.2 mV at ss_cold, 211.4 mV at tt, missed and listed after
       three attempts; the sink shortens the recovery but acts after the peak
       (doc/failures.md).
   * - 14
     - Start-up at ss_cold rode on a bias overshoot and had no margin.
     - major
     - Designed sequence: kick through a resistor, boosted lines, integrating ready,
       soft-start, 10 uA VG pull-down while VOUT is low.
     - startup at 1 mA: 2.56 us at ss_cold (1.53 us and 1.15% at tt, 1.87 us ff_hot),
       met. bias_start, now timed from the start
       of the 1 us supply ramp, reads 1.42 us at ss_cold (schematic parts), missed and
       listed; the fast-start release at ready sets it (doc/failures.md).
   * - 15
     - Benches started from the easy state and x_loop and headroom had the wrong loads.
     - minor
     - New reenable and supply_ramp benches, startup at 0 and 10 mA, release and duty
       cycle peaks; x_loop loads Z with the pass array, Cd and Cc; headroom holds Z at the
       10 mA gate level.
     - x_loop 56.1 deg at tt (63.5 ss_cold, 65.5 ff_hot); headroom -160 mV at ss_cold
       once its branch check was mended, listed.

Review of the drawn regulator
-----------------------------

Figures are from the ``signoff run`` of the netlists of commit 6fedda1 (core extracted) unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, figure now
   * - 16
     - The undershoot is set by the pass gate's dead travel and the charge that the Cc
       path loses when XC falls, not by gm or slew (161.7 mV at ff_hot).
     - major
     - Worked in a later round on the three routes measured in the review (hold XC
       still, more pass idle current where VG travels furthest, current gain in the Cc
       path); nothing changed here.
     - load_step at every corner on the extracted core: 167.36 mV at ff_hot (147.65 tt,
       137.76 ss_cold), 4.5 mV of it from the 1.8 pF Cd. Listed in signoff/pending.
   * - 17
     - The quiescent current follows VIN and passes 60 uA at 3.3 V (60.62 uA, tt).
     - major
     - Three constant-current X-stage biases were built. The two that met it (59.3 and
       58.43 uA) lost met rows, the ss_cold start-up or core_offset over its 90 samples,
       and none is landed (doc/failures.md, error amplifier core).
     - quiescent prints the current at 2.1, 3.0 and 3.3 V, and the project row
       quiescent_3v3 holds the 3.3 V figure: 52.31, 58.73 and 60.86 uA at 2.1, 3.0 and
       3.3 V, tt. Listed in signoff/pending.
   * - 18
     - The duty cycle's half-charge re-enable started from an empty output.
     - minor
     - The load returns 1 us after EN, after ready, and the bench prints the output at
       the re-enable edge and fails outside 10 to 90% of 1.8 V.
     - duty_cycle, vout_at_reenable_v: 0.867 V at tt, 1.066 V at ss_cold, 0.716 V at ff_hot.
   * - 19
     - The phase-margin measure passed a sign-flipped (regenerative) loop at 258.95 deg.
     - minor
     - shale_meas/loop.py fails unless the loop gain's phase at the lowest frequency lies
       between -135 and +45 degrees; the loop, psrr and x_loop benches fail unless their
       operating point regulates (output within 2% of 1.8 V, ready high).
     - tests/test_loop.py (test_regenerative_loop_fails); loop and psrr run from
       nodesets of their own settled start-up, so every op converges directly: smallest
       margin 48.43 deg (tt, 0.4 mA), 50.10 deg at ss_cold and 48.79 deg at ff_hot.
   * - 20
     - core_offset held Z at 1.5 V, a gate level the regulator never has.
     - minor
     - Z is held at the no-load and then the full-load gate level of each corner, and
       the larger offset is the figure.
     - core_offset over 30 samples at each corner: worst 6.56 mV (ss_cold sample 20),
       6.18 mV at tt and 5.80 mV at ff_hot; RMS 2.58, 2.55 and 3.26 mV at tt, ss_cold
       and ff_hot, the ff_hot no-load level carrying about 1.6 mV of systematic offset
       (schematic).
   * - 21
     - A start-up that never happens read settle_us = 0 and passed the start-up row.
     - minor
     - Every post function that settles against a final level needs that level within
       2% of 1.8 V (shale_meas.wave.regulated_level); an output held off at EN = 0.4 V
       at ff_hot now fails the startup bench.
     - tests/test_post.py (test_startup_stuck_low_prints_nothing and the stuck-low case
       of each bench).
   * - 22
     - The start-up failed under mismatch (ss_cold, 12 samples: up to 5.60% and 2.93 us).
     - critical
     - The startup_mismatch bench and its project rows hold start-up and the 0.3 us
       re-enable at 0, 1 and 10 mA over 30 samples at every corner. Two rounds of a
       linear soft-start met tt and ff_hot but are not landed (doc/failures.md, start-up
       under mismatch).
     - startup_mismatch, both edges judged against the level at the end of the record:
       3.48 us and 1.67% at ss_cold (8 of 89 runs over, one run without a value), 2.28 us
       and 6.90% at tt (sample 10 at each load), 2.09 us and 0.02% at ff_hot. Listed in
       signoff/pending.

Review at the crossings
-----------------------

The startup, reenable and loop benches were run at crossings of process, supply,
temperature and load that the sign-off corners do not reach. Figures are from the same
run as above unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, figure now
   * - 23
     - Start-up overshot 6.76% at fast, -40 C, 2.1 V, 1 mA.
     - major
     - GN clamp (xclgn) stops the X stage winding up during the ramp.
     - startup_overshoot_fast_cold: 3.25% (3.3 V, 0 mA).
   * - 24
     - Start-up took 3.08 us at slow, 85 C, 2.1 V, 10 mA.
     - minor
     - Two-unit NC diode, 0.75 pF soft-start capacitor.
     - startup_time_slow_hot 2.65 us; reenable_time_slow_hot 2.64 us.
   * - 25
     - Phase margin 44.6 deg at slow, 85 C, 3.3 V, 0.4 to 0.6 mA.
     - minor
     - Cd from 1.5 to 1.8 pF.
     - phase_margin_slow_hot 47.76 deg; phase_margin_mid_loads 48.43 deg.
   * - 26
     - Undershoot 154.3 mV at typical, 27 C, 2.1 V.
     - minor
     - None: three attempts missed; a larger NC bypass with scaled fast-start reads 147.0 mV, not landed.
     - undershoot_typical_low_supply: 154.3 mV in the sign-off run of cfc45df; listed in signoff/pending.
