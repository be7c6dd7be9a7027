Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from
the requirements and the plan alone. A second reading of the plan added cases S1 to S5. Each
finding below has its failing case, its severity, the fix that was made and the test or run
that covers it. "Not built yet" means that the covering test belongs to a part that is still
on signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An NMOS injection switch on a tank biased at vdd has Vgs near zero at the zero crossing,
       so beta is about 0 and the loop never locks.
     - prevents lock
     - PMOS switch across the tank, gate pulsed from vdd to 0 (blocks/injgen.spice).
     - Bench ``injection``: beta from pulses 10 and 20 ps early and late at tt, ss and ff.
       The schematic gives 0.27 at tt, 0.19 at ss and 0.37 at ff, so the test fails at ss and
       ff and stands in signoff/pending (beta_range).
   * - R2
     - A 6-bit trim of 1.5 ps reaches only +-47 ps, short of the divider spread and the T0/2
       lock-point spacing, so alignment stops short at ss and the frequency loop settles on a
       detune.
     - prevents lock at ss and ff
     - refdel has 8 coarse steps of about 50 ps and 128 fine steps of about 0.75 ps
       (blocks/refdel.spice).
     - Bench ``refdel_range`` at every corner (exists). The coarse span is 350 ps at ff, over
       one output period. The divider chain itself spans 456 to 863 ps from ff to ss (bench
       ``dividers``), more than the review assumed, and the loop bench aligns it by whole
       output periods of the reference's start. Model and cocotb cases with a pull of
       +-150 ps: not built yet (model, ctrl). The loop run's final code distance from either
       end: not built yet (alignment runs in ctrl).
   * - R3
     - The alignment dithers in step with each gate, so frequency tracking settles at a
       detune of 0.4 to 1.75 ps per cycle, missing dj and ref_spur.
     - misses dj, ref_spur, jitter
     - refdel held at the rounded running average around each gated decision, fine step
       0.75 ps, bbpd pumps only the first decision after pump_en.
     - bbpd's single pulse per pump_en: bench ``bbpd`` (gated_pulses). The offset sweep in
       cocotb with the model plant: not built yet (ctrl, model).
   * - R4
     - Settling after a 20 ps step depends on where the step falls against the gating, so
       model and transistors disagree by 20 % or more.
     - misses agree_settle
     - Loop run with K = 32, the step 30 cycles after a gated decision, the model started from
       the transistor run's state, and a void rule for runs whose error spans over 0.5 ps
       before the step.
     - Unit test of the void rule in tests/test_measure.py (exists). The loop bench with the
       step 20, 30 and 40 cycles after a gate: not built yet (model, ctrl).
   * - R5
     - A 128-cycle count window cannot tell bands 2 and 3 apart at fref = 203.09 MHz, so the
       search keeps the wrong band and vctl runs to its end.
     - prevents lock, erodes margin
     - Binary search over 128 cycles, final band chosen from vctl with at most two refine
       steps, band plan widened to about 65 % overlap.
     - Band overlap: bench ``osc_tune`` (row band_overlap). The sweep of 16 x fref in the
       model and cocotb: not built yet.
   * - R6
     - With the tank 6 % fast at 195 MHz, TRACK drives vctl to its end and neither LOCKED nor
       CAL_FAIL is ever set.
     - misses logic_bench
     - vctl window and compliance comparators as cp outputs, time-outs and CAL_FAIL in ctrl.
     - Trip points: bench ``cp`` at every corner (exists). CAL_FAIL cases in cocotb: not
       built yet (ctrl).
   * - R7
     - With the boost pair's gates DC-coupled to the opposite drains, M3/M4 sit in triode and
       the core may not start at ss, 1.14 V, 105 C, Q of 10.
     - prevents start-up
     - M3/M4 gates AC-coupled through cap_cmim and biased through rppd at least 0.2 V below
       M1/M2's gates (blocks/osc_core.spice).
     - Bench ``osc_op``: V_DS - V_dsat of M1 to M4 and the tail, and the start-up time from a
       1 mV imbalance, at tt, ss and ff. The schematic gives at least 79 mV (M3 at ss) and
       start-up within 18 ns.
   * - R8
     - Tail current doubles from -40 to 105 C and the varactor threshold moves 0.15 V, so a
       band chosen cold can run out of varactor hot without any loss-of-lock flag.
     - misses dj, ref_spur in the field
     - Core kept below its maximum-saturation point, final band leaves 0.17 V to either end,
       loss of lock also on long equal runs and compliance ends, row temp_track.
     - Row temp_track (model): not built yet.
   * - R9
     - Spur and power budgets were summed wrongly, and a 1.3 ps drift passes dj but fails
       ref_spur.
     - erodes margin, misses ref_spur
     - Residual drift held to 0.4 ps, the pulse term from one injection waveform, sums
       corrected.
     - spur_dbc with its three contributions, and the planted circuit fault at 1.3 ps: not
       built yet (model, faults).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A bbpd that pumps only once per pump_en leaves TRACK without pump pulses, so every cold
       start times out into CAL_FAIL.
     - prevents lock
     - bbpd has a ``track`` input. With it high every decision pumps, with it low only the
       first decision after pump_en does.
     - Bench ``bbpd`` (track_pulses and gated_pulses). The model's two pump modes: not built
       yet.
   * - S2
     - With up and dn swapped at the top level, a loop run that starts in lock still passes,
       because injection alone holds the phase for 80 cycles.
     - hides a dead tracking path
     - The loop bench adds two short transistor runs with injection off and vctl detuned each
       way, and requires vctl to move toward the locked value both times.
     - Bench ``loop``: two short runs with vctl 30 mV above and below its locked value print
       track_sign_fast_mv and track_sign_slow_mv, and the bench fails unless vctl moved at
       least 1 mV back toward lock in both, which voids every row of the loop. The runs keep
       injection on, so injection holds the phase on the side of the detune and every
       decision pumps the same way.
       The runs are not sound yet: the preset 30 mV off changes the divider state left by the
       tank's start-up, so they are to detune the reference instead (doc/notes/
       loop-threshold-sign.md), and the case stays open in signoff/pending under lock_tt.
   * - S3
     - In LOCKED a 20 MHz offset slips a whole cycle every 0.8 us, yet the count is never off
       by 2 and the gated decisions alternate, so loss of lock is never flagged.
     - hides loss of lock
     - ctrl's counters run on without restarting each window in LOCKED, and a change of 2 or
       more in their running difference sets loss of lock.
     - Not built yet (ctrl).
   * - S4
     - ctrl samples dec on every second reference cycle, so a settled TRACK loop that dithers
       early, late, early, late looks stuck and times out.
     - false CAL_FAIL
     - bbpd passes dec and dec_prev, the decisions of both reference cycles in each clk_ctl
       cycle. ctrl detects alternation across both.
     - Bench ``bbpd`` (dec_prev_ok). ctrl's use of both: not built yet.
   * - S5
     - The register port is synchronous to clk_ctl, which is internal, and OFF either stops
       clk_ctl or breaks the 20 uA figure.
     - corrupts registers
     - clk_ctl is a pin of the IP (blocks/reuvix.spice). Port setup and hold, and refbuf
       running in OFF with the 20 uA figure stated with ref_in stopped, go with ctrl.
     - Not built yet (ctrl, datasheet).
