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
       output periods of the reference's start. cocotb cases align_pull_plus and
       align_pull_minus (ctrl around the loop plant, bench ``logic``) lock at every corner's
       parameters with the fine code 8 or more from either end. ctrl's alignment steps coarse
       first and jumps fine the other way near either fine end.
   * - R3
     - The alignment dithers in step with each gate, so frequency tracking settles at a
       detune of 0.4 to 1.75 ps per cycle, missing dj and ref_spur.
     - misses dj, ref_spur, jitter
     - refdel held at the rounded running average around each gated decision, fine step
       0.75 ps, bbpd pumps only the first decision after pump_en.
     - bbpd's single pulse per pump_en: bench ``bbpd`` (rows bbpd_enable_min,
       bbpd_enable_max). The offset sweep in cocotb (bench ``logic``): the settled |D| stays
       within 0.34 ps, but the largest |D| reaches 0.48 ps against 0.4 ps, so the case
       offset_sweep_peak fails and stands in signoff/pending (doc/notes/ctrl-gated-drift.md).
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
     - Band overlap: bench ``osc_tune`` (row band_overlap). cocotb cases fref_195, fref_200,
       fref_203p09 and fref_205 (bench ``logic``) lock on the loop plant.
   * - R6
     - With the tank 6 % fast at 195 MHz, TRACK drives vctl to its end and neither LOCKED nor
       CAL_FAIL is ever set.
     - misses logic_bench
     - vctl window and compliance comparators as cp outputs, time-outs and CAL_FAIL in ctrl.
     - Trip points: bench ``cp`` at every corner (exists). cocotb cases cal_fail_fast_195 and
       cal_fail_slow_205 (bench ``logic``) end in CAL_FAIL with inj_en and lock low within
       20 us.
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
     - Bench ``bbpd`` (rows bbpd_pump_per_decision, bbpd_enable_min, bbpd_enable_max). The
       plant of model/loop.py pumps in both modes, and the cocotb cases lock through TRACK.
   * - S2
     - With up and dn swapped at the top level, a loop run that starts in lock still passes,
       because injection alone holds the phase for 80 cycles.
     - hides a dead tracking path
     - The loop bench adds two transistor runs that settle for 12 cycles with the pump held and
       then detune the reference by 0.03 % one way or the other, with every decision pumping
       for 12 more cycles. Both runs are the same deck up to the detune.
     - Bench ``loop`` at tt (sign_fast_phase_ps, sign_slow_phase_ps, sign_vctl_split_mv): the
       bench fails, and with it every loop row at tt, unless the locked phase moves at least
       2 ps further in the fast run than in the slow one and vctl ends at least 1 mV further
       toward the faster tank. The check itself has unit tests in tests/test_bench.py, both
       orders and a reversed gain among them.
   * - S3
     - In LOCKED a 20 MHz offset slips a whole cycle every 0.8 us, yet the count is never off
       by 2 and the gated decisions alternate, so loss of lock is never flagged.
     - hides loss of lock
     - ctrl's counters run on without restarting each window in LOCKED, and a change of 2 or
       more in their running difference sets loss of lock. That count took from about 270 to
       1330 reference cycles at 20 MHz, by the counter's phase at the offset, so LOCKED also
       flags four decision windows in a row that fail the balance test that lock uses (244 to
       308 cycles over the phases, seeds and corners tried, doc/notes/ctrl-lol-count-phase.md).
     - cocotb cases lol_offset_20mhz, lol_offset_phases, lol_offset_ff and lol_offset_waits_ff
       (bench ``logic``, loop plant) raise loss of lock within 1000 reference cycles, the last
       within 400 at every one of eight arrival points over a slip period. The planted fault
       fault_logic_lol_balance, which drops the balance rule, fails lol_offset_waits_ff (690 to
       730 cycles by the count rule alone).
   * - S4
     - ctrl samples dec on every second reference cycle, so a settled TRACK loop that dithers
       early, late, early, late looks stuck and times out.
     - false CAL_FAIL
     - bbpd passes dec and dec_prev, the decisions of both reference cycles in each clk_ctl
       cycle. ctrl detects alternation across both.
     - Bench ``bbpd`` (dec_prev_ok). ctrl detects lock from alternation across both; every
       cocotb lock case depends on it.
   * - S5
     - The register port is synchronous to clk_ctl, which is internal, and OFF either stops
       clk_ctl or breaks the 20 uA figure.
     - corrupts registers
     - clk_ctl is a pin of the IP (blocks/reuvix.spice). Port setup and hold, and refbuf
       running in OFF with the 20 uA figure stated with ref_in stopped, go with ctrl.
     - Setup and hold stated in rtl/README.md and checked by no timing run yet (flow not
       built). refbuf in OFF and the datasheet: not built yet.

Findings on the first loop
--------------------------

The first loop on transistors was read again after it landed, from its netlists, its benches
and the sign-off run's waveforms. Each fix below has a project row in signoff/reuvix.toml,
judged at tt, ss and ff. A row that misses stands in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The tank swings 0.12 to 0.23 V a side, but the outbuf bench drives 0.6 V. At ss clk_out
       never toggles, because the input latch holds, and the buffer's delay moves 0.54 ps per
       % of swing, which each pulse dips by 11 %.
     - no output at ss, misses dj and duty
     - Three differential pairs, the first on the tank's two sides, so the buffer switches at
       the differential zero crossing with no latch, then a chain of inverters that are each
       AC-coupled and self-biased, so no stage passes its neighbour's trip point on as DC
       (blocks/outbuf.spice, doc/notes/outbuf-chain-offset.md).
     - Bench ``outbuf`` driven through the coil at the least swing of osc_op at the corner:
       rows outbuf_toggles (0.1 V a side), outbuf_delay_slope, outbuf_duty_sigma, outbuf_power
       and the locked duty row. At the slow process below about 70 C clk_out does not follow
       the tank, which no sign-off corner judges (signoff/pending, outbuf_slow_cold).
   * - L2
     - i_osc is a difference of two currents and spreads 4.9:1 over the corners and crossings,
       and the tank dies at one crossing.
     - prevents start-up
     - i_osc is a plain 20 uA floor (blocks/bias.spice), and the amplitude block adds tail
       current above it (A3).
     - Bench ``osc_op``: rows tank_swing, tank_startup, swing_ok_time and amplitude_preset.
       Crossings: not run yet (corner_crossings).
   * - L3
     - The 100 ps pulse is past the width where beta peaks and dips the swing 11 %, and M3/M4
       sit up to 155 mV inside triode at their current peaks.
     - misses dj, ref_spur
     - A pulse formed at the switch gate from two skewed edges, 27 to 38 ps wide, a 23 um
       switch, and vg3 0.58 V below vg1 (blocks/injgen.spice, blocks/osc_core.spice).
     - Bench ``injection``: rows inj_beta, inj_crossing_shift and inj_pulse_width. Bench
       ``osc_op``: rows margin_m1 to margin_m4 and margin_tail.
   * - L4
     - vctl ripples 28 to 58 mV at twice the tank frequency, each pulse kicks it, and the tank
       benches hold vctl through 10 kohm to an ideal source.
     - misses lock, dj
     - An rppd of 2.1 kohm and a 2 pF cap_cmim between the loop capacitor (inner node vloop)
       and the varactor inside cp; osc_tune and the injection bench hold vctl on cp with its
       pump idle.
     - Bench ``cp`` with the tank on the varactor at a 5 ps step: row cp_kick_loop, and the
       in-pulse peak printed. Bench ``osc_tune`` rows on the real pump.
   * - L5
     - The loop presets are 2 to 6 MHz off, and the threshold calibration moved refd by
       delay + threshold where the detector needs delay - threshold.
     - prevents lock
     - Lock points searched on the whole IP outside CI (make loop-presets): vctl by the
       secant of the runs' detune, the amplitude integrator by its fitted settling, and the
       reference start by the runs' own settling, so that the first pulse meets the tank on
       its locked place. CI runs the stored lock point once at each corner. refd goes where
       bbpd's decision flips in place, by the bbpd bench's bisection at that corner, and is
       read at the code the loop runs use (doc/notes/loop-lock-point-search.md).
     - Bench ``loop``: rows loop_preset_detune and loop_lock_point_span at every corner;
       unit tests of the refd placement's sign, the detector's advance, the start's move and the
       settling fits (tests/test_bench.py).
   * - L6
     - A fine step of 0.56 mV at 523 MHz/V is 0.29 MHz and gives a 4 to 8 ps limit cycle when
       every decision pumps.
     - misses lock_tt
     - 2 pF more on the pump through the vctl filter; the fine step is about 0.26 mV. ctrl
       pumps only the first decision after a gate.
     - Bench ``cp``: rows cp_fine_step (MHz at the local gain), cp_fine_up, cp_fine_dn,
       cp_track_up, cp_track_dn, cp_track_step and cp_balance_mid, cp_balance_low,
       cp_balance_high.
   * - L7
     - Only outbuf's duty touches the blocks around the tank, so a pump with up and dn swapped
       or a divider that stops passes every bench.
     - hides faults
     - Project rows in signoff/reuvix.toml on the figures that show each block works.
     - Rows bbpd_early, bbpd_late, bbpd_pump_per_decision, bbpd_enable_min, bbpd_enable_max,
       bbpd_enable_direction, refdel_span, refdel_fine_bridge, refdel_coarse_monotonic,
       refdel_fine_monotonic, div_ratio16, div_ratio32, div_count_low, div_count_high and
       refbuf_clk_ctl. Swapped up and dn, a removed one-shot, a miswired divider and miswired
       coarse taps were each planted once in a copy and caught by these rows.
   * - L8
     - The settling figure used the run's own final phase and two made-up zero samples, so
       the void rule could never fire, and the calibration's sign had no test.
     - misreports agree_settle
     - e on the stepped grid against the lock point's phase, the clk_out edge nearest
       mid-cycle, no samples added (model/measure.py locked_phase, grid_errors_ps).
     - tests/test_measure.py, with seven slips each planted once in a copy and caught; the
       void rule's own case. tests/test_bench.py fails on a flipped sign of the refd
       placement and on a flipped fine-code term of the refdel look-up.
   * - L9
     - Even a 40 ps pulse leaves the crossing under it about 1.7 ps off, against 0.4 ps in
       the budget, and a 6.4 Gb/s pin uses both edges.
     - misses dj
     - A shorter pulse (L3); dj_pp_ps from rising and falling clk_out edges, each against its
       own line.
     - Row inj_crossing_shift (0.8 ps) at every corner; the loop bench's dj_pp_ps on both
       edges (tests/test_measure.py, both orders).

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - The switch's conductance spreads 1.9:1 from ss to ff, so one fixed pulse width cannot
       hold beta and the crossing shift at every corner.
     - misses injection_bw or dj
     - The pulse width follows gate delay (about 38 ps at ss, 26 ps at ff), so beta stays
       within 0.12 to 0.22. The gate's edges at ss are 21.7 and 24.4 ps, not near 10 ps, after
       three recorded attempts (doc/notes/injgen-gate-edges.md).
     - Bench ``injection``: rows inj_beta, inj_pulse_width, inj_crossing_shift. The ss edges
       stand in signoff/pending (injgen_gate_edges).
   * - A2
     - The deterministic-jitter budget added up to 2.3 to 2.5 ps at tt.
     - misses dj
     - Budget rebalanced (crossing 0.8, detune 0.4, recovery 0.3, outbuf 0.2, the rest 0.3).
     - Row inj_crossing_shift for the crossing term and outbuf_delay_slope for the buffer's;
       the loop bench's dj row for the sum.
   * - A3
     - A plain mirror spreads 2.8:1 with the coil and the bands against a 2.4:1 window between
       0.1 V a side and the stress limit.
     - misses device_stress or a swing row
     - The amplitude block (blocks/amplitude.spice) holds the swing at 0.16 to 0.18 V a side
       with a peak detector and an integrator, and raises swing_ok within 10 % of target.
     - Bench ``osc_op``: rows tank_swing, tank_swing_stress, tank_startup, swing_ok_time and
       amplitude_preset. Short runs start the integrator and the detector from
       model/amplitude_preset.py, a value for every band and three vctl points a corner. At ss
       the integrator cannot reach the low values of bands 5 to 7 (signoff/pending,
       amplitude_ss_range).
   * - A4
     - The loop run's last ten cycles fell 5 to 15 cycles after the step, and a 1 MHz detune
       never slips a count in a short run.
     - misreports lock and dj
     - ctrl in the deck through d_cosim, started in FTL with K = 32 and its gate counter set so
       that the gated decision falls 34 cycles after the step; lock figures from the last ten
       of 44 cycles; sign runs judged by the locked phase and the pump's direction.
     - Bench ``loop``: row loop_gate_cycle, and the sign rows loop_sign_phase and
       loop_sign_pump at tt. bbpd flips later in place than on its bench, so refd is placed on
       the flip found on the lock-point run's own edges, within the lock point's coarse tap.
       The sign runs at tt then pass (11.04 ps, 0.431 mV), with a thin margin on the slow side
       (doc/notes/loop-sign-run-flip.md).
   * - A5
     - Lock point, step run and two sign runs take about 100 CPU-minutes over three corners.
     - CI time-out
     - Sign runs at tt only, the threshold run dropped, one 6.25 ps step, dj at 1.56 ps as the
       recorded make target dj-fine, and the lock-point search moved out of CI into the
       recorded make target loop-presets, so that CI runs one lock point a corner.
     - .ci/run prints its wall and CPU time: a clean-clone run took 1551 s of wall time and
       138 CPU-minutes on 8 cores.

Findings on the repaired loop
-----------------------------

The repaired loop was read at the blocks that set the tank and the output, at the loop
waveforms of the clean-clone run, and at the short benches moved to the two temperature ends
that tt, ss and ff left out. The locked limits now hold five corners (tt, ss, sc, ff, fh).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Slow devices at 1.14 V and -40 C: outbuf gives no clock, the dividers do not divide by
       16 at 0.12 V a side, the pump's precharge never settles, the bias floor is 14.8 uA and
       the amplitude loop settles at 0.149 V a side with swing_ok low.
     - no clock, no lock
     - Corner sc in the locked limits. outbuf converts through push-pull stages whose current
       follows i_buf, so its first inverter sees about 0.94 V pp at sc and switches as a
       large-signal stage (doc/notes/outbuf-slow-cold.md). i_cml and i_buf are vdd/4 across an
       rppd, so every CML swing holds its I x R (doc/notes/bias-cml-ixr.md). The flat floor and
       the tail DAC (D1) replace the constant-gm floor and the amplitude loop.
     - Every short bench at sc: bench ``outbuf`` (duty, outbuf_toggles, outbuf_delay_slope,
       outbuf_duty_sigma, outbuf_inverter_drive), bench ``dividers`` (div_* and
       div_latch_swing), bench ``bias`` (bias_floor, bias_cml_ixr, bias_buf_ixr), bench
       ``cp_window`` (cp_precharge), and ``outbuf`` at ss with 27, -10 and -40 C, recorded in
       doc/notes/outbuf-slow-cold.md.
   * - C2
     - Fast devices at 105 C: the amplitude loop drives the tank to 0.32 to 0.36 V a side,
       and at 1.26 V osc_op's start-up stops with "timestep too small".
     - stress over 1.5 V, CAL_FAIL
     - Corner fh in the locked limits. A continuous loop with a clamp failed in two recorded
       attempts (doc/notes/amplitude-five-corners.md), so the tail became a DAC that ctrl steps
       from a reset code two units below the stress code (D1).
     - Bench ``osc_op`` at fh (rows amp_stress_reset, amp_stress_top, amp_code_swing_low and
       amp_code_swing_high); the whole climbs of ``make amplitude-startups`` outside CI.
   * - C3
     - REFINE releases pre after 640 ns while the precharge takes 793 ns at ss and does not
       settle at sc.
     - band choice on a moving vctl
     - A third follower on the pump's dump node with an 11.4 uA tail runs only while pre is high,
       and the precharge gate's nmos is 12 um wide. pre settles in 194 to 262 ns from 0.3 V and
       156 to 309 ns from vdd - 0.3 V over the five corners (doc/notes/cp-precharge-corners.md).
     - Bench ``cp_window`` (rows cp_precharge and cp_precharge_high, at most 640 ns) at five
       corners; cocotb case refine_slow_precharge (bench ``logic``) with the slowest precharge
       chooses the band that meets the target.
   * - C4
     - A gated cycle has no pulse, so e jumps by the residual detune and the pump after it
       moves the locked phase, a tone at fref/K.
     - misses jitter if left out
     - The loop bench measures it in its lock run at every corner with a lock point: 0.71,
       0.31 and 0.65 ps at tt, ss and ff. The model's gating tones are not built yet.
     - Bench ``loop``, row loop_gate_excursion (at most 2 ps); the model's jitter: not built yet.
   * - C5
     - The tt sign runs placed refd at the bbpd bench's flip and across a coarse step of
       refdel's table, so both gated decisions pumped down.
     - voids lock_tt
     - refd is placed on the flip that a bbpd deck finds on the lock-point run's own refd and
       div16 waveforms, with bbpd's loads in the IP, and moves only within the lock point's
       coarse tap of refdel (two fine codes at tt). In place bbpd flips with div16 10.1 ps after
       refd, against 5.0 ps on its own bench.
     - Bench ``loop`` at tt: both sign runs (rows loop_sign_phase, loop_sign_pump). The fast
       reference pumps up and the slow one down, and vctl ends 0.431 mV apart. The slow run
       decided 0.7 ps past the whole IP's flip, because bbpd's decision takes hundreds of ps to
       resolve (doc/notes/loop-sign-run-flip.md).
   * - V1
     - A tail-current limit sized for stress at fh starves the tank at sc, where band 7 needs
       the most current.
     - no start, CAL_FAIL
     - A clamp on the detected swing was tried in two recorded attempts and did not settle
       (doc/notes/amplitude-five-corners.md). The tail DAC (D1) covers band 7 at sc up to code 63
       and starts from a reset code under the stress code at fh.
     - Bench ``osc_op`` (amp_climb, amp_stress_reset) at five corners; ``make
       amplitude-startups`` outside CI.
   * - V2
     - Twelve amplitude start-ups at each of five corners cost about 200 CPU-minutes in CI.
     - CI time-out
     - CI is to keep only the start-ups that decide the rows, the rest in a recorded make
       target. Not built yet, because the decisive start-ups come with the amplitude repair.
     - .ci/run's printed CPU time.
   * - V3
     - A change to a load of the tank moves it by MHz and leaves the stored lock points stale.
     - voids lock rows that hold today
     - The lock-point search is a recorded make target (loop-presets) that sets vctl on the
       free tank and plans each start from the run before. After outbuf, the CML currents and the
       pump were repaired, the free tank at the stored points had moved -0.51, +2.40 and
       -3.89 MHz at tt, ss and ff, and make loop-presets and make loop-place found all three
       again unattended (doc/notes/loop-lock-point-unattended.md, doc/runs/loop-presets.txt).
       The amplitude code table was measured again at five corners (make amplitude-codes).
     - Bench ``loop``: rows loop_preset_detune and loop_lock_point_span at every corner that
       has a lock point.
   * - V4
     - At 1.14 V the vctl window leaves 20 mV to the compliance end after a full temperature
       ramp, against temp_track's 50 mV.
     - misses temp_track, false loss of lock
     - osc_tune runs the band that ctrl's rule chooses at the other temperature end of the
       corner's process. On the whole tank vctl moves 50 to 95 mV over the span, less than the
       varactor's threshold alone, so the present window and band choice leave 136 to 262 mV
       (doc/notes/osc-tune-temperature-ends.md). At ss the bands lie 0.25 V apart against the
       0.19 V window, and band 2 falls 16 mV inside it.
     - Bench ``osc_tune`` (row tune_temp_margin, at least 50 mV) at ss, sc, ff and fh; tt runs
       at 27 C only. temp_track in the model: not built yet.
   * - V5
     - The constant-gm floor spreads 2:1 from sc to fh against its 15 to 25 uA row, and the
       floor alone does not start band 3 at ss.
     - a row no design meets, CAL_FAIL
     - A floor of one unit of the constant-gm current plus a V_GS/R current that falls with
       temperature gives 19.0 to 22.0 uA at the five corners and 19.6 to 20.5 uA at the two
       crossings (doc/notes/bias-flat-floor.md). It is not in the tree yet, because the present
       amplitude loop settles band 3 at ss at 0.141 V a side on its lower value there. The floor's
       rows in ``osc_op`` are not built yet.
     - Bench ``bias`` (row bias_floor) at five corners, pending.

Findings on CI's budget
-----------------------

CI ran 382 CPU-minutes at five corners against its bound of 200, so the benches were read again
for what each run costs and what a row reads from it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The whole IP costs about 29 CPU-seconds a reference cycle at the 6.25 ps step (37 on a
       loaded machine), so the architecture's loop run takes 26 to 30 CPU-minutes a corner and
       five corners of it alone would take most of CI's budget.
     - CI time-out on 2 cores
     - The specification's two-run form: ten cycles on transistors started in lock at every
       corner (the lock run, 20 cycles with the gate), and the step response as a settling run
       with a behavioural oscillator and dividers. The lock point and refd's placement are
       found outside CI (make loop-place) and stored. The transistor step run stays as make
       loop-step (doc/notes/loop-two-run-form.md).
     - Bench ``loop``: rows loop_preset_detune, loop_lock_point_span, loop_count,
       loop_gate_sign, lock_corners and dj at every corner with a lock point; the settling run
       (bench ``settling`` of model/settling.toml) outside CI, see signoff/pending.
   * - B2
     - d_cosim drives its outputs at 0 until the RTL's first event, so every output of ctrl
       that the preset holds high fell to about 0 V for 50 ps at the start of each loop run,
       kicking the bias, the bank and the amplitude loop. The lock-point run, with tie cells,
       had no such pulse, so the loop run did not start at the stored lock point (void in
       the first ten-cycle run).
     - voids the lock run, skews the step response
     - A D latch on each of ctrl's outputs holds its preset level until 100 ps
       (doc/notes/loop-cosim-start.md).
     - Bench ``loop``: row loop_lock_point_span; the lock run's phase agrees with the stored
       lock point within 0.05 ps at tt.
   * - B3
     - The short benches took about 33 CPU-minutes a corner, 165 over five corners: fine time
       steps kept after the figures had settled, runs and sweeps that no row reads.
     - CI time-out on 2 cores
     - Each bench runs only what its rows read, at the coarsest step that leaves every row's
       figure within a stated tolerance at all five corners
       (doc/notes/ci-bench-time-blocks.md, doc/notes/ci-five-corners.md).
     - .ci/run's printed CPU time; every bench's rows at five corners.

Findings after the five-corner work
-----------------------------------

The amplitude notes, both recorded redesigns of the continuous loop, the loop bench's two-run
note, the CI note and the clean-clone CI run were read again after the five-corner work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A continuous amplitude loop cannot serve five corners. At fh band 7 the tank reaches
       0.43 V a side before the detector reports it and the loop relaxes into its clamp, at ss
       band 7 the integrator's pair sits in triode and the tank never starts, and at tt band 0
       the integrator's static error is half the window. The tank needs about 63 uA in band 0
       at fh and about 175 uA in band 7 at sc.
     - no lock at three corners
     - The tail is a DAC of floor units (blocks/amplitude.spice) and ctrl steps it one code a
       dwell from three comparators, from a reset code below the stress code, with a per-band
       table on band steps (doc/notes/amplitude-tail-dac.md).
     - Bench ``amplitude`` (rows amp_unit, amp_dnl, amp_trip_*, amp_window, amp_dead_lo) and
       bench ``osc_op`` (rows amp_code_swing_low, amp_code_swing_high, amp_code_step,
       amp_dead_flag, amp_climb, amp_stress_reset, amp_stress_top) at five corners; ctrl's
       cocotb cases calibrate_sc_band7, calibrate_fh_band0, search_swing_sc, search_swing_fh
       and dead_tank_bias; make amplitude-codes and make amplitude-startups outside CI.
   * - D2
     - The lock run starts in lock from a stored lock point and runs 20 cycles, so CI's loop
       check never takes a phase error, and the transistors' step response exists only in
       make loop-step at tt.
     - lock check half there
     - One loop run a corner with the 20 ps step after the settled cycles.
     - Not built yet (signoff/pending, loop_settling_run).
   * - D3
     - CI ran three benches at once on eight cores: 4185 s of wall time for 221 CPU-minutes.
     - CI time-out on a loaded machine
     - Sign-off runs as many benches at once as there are cores (Makefile, SIGNOFF_JOBS), and
       the CPU bound is met by cutting runs that no row reads.
     - .ci/run's printed wall and CPU time, recorded in README.
   * - D4
     - model/ holds the loop bench, the ngspice runner, the measurements, the settling run and
       the preset tables, and the model's own equations are under a tenth of it.
     - model unreadable for its users
     - The repository layout of the architecture (benches/loop.py, sim/, presets/, model/).
     - Not built yet (signoff/pending, repository_layout).
   * - D5
     - With the reference's edges slowed from 100 to 250 ps the stored tt lock point no longer
       holds, because the reference's mid-point moves about 75 ps later.
     - lock point tied to one reference edge
     - The reference's edges are stated in one place with the lock point found under them, and
       refbuf's bench prints its delay against the edge time.
     - Not built yet (signoff/pending, reference_edges).

Findings on the calibrated amplitude and the one loop run
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - A reset code just under the stress code plus the one or two codes of overshoot while
       the tank builds up gives 0.25 to 0.26 V a side at the strongest state, 1.51 to 1.52 V
       of stress at 1.26 V.
     - device stress
     - The reset code sits at least two codes below the stress code in the strongest state
       over all five corners, and osc_op checks the stress at the reset code plus two there.
     - Bench ``osc_op``, row amp_stress_reset at five corners (fh is the strongest,
       1.49 V at the reset code plus two); the unit test
       test_reset_code_two_below_the_stress_code on the code table and ctrl's band weights.
   * - W2
     - Calibration that stops at the first code inside the window leaves the swing one step
       from an edge, and a small warm-up then raises swing_lo and the sticky loss of lock.
     - false loss of lock
     - Calibration ends at the target comparator's change, swing_ok only releases BIAS, and
       amplitude raises loss of lock only for a code at an end with its flag high.
     - ctrl's cocotb cases swing_drift_locked, patience_locked, dead_tank_bias and
       lol_swing. The model's temperature ramp is not built yet.
   * - W3
     - A loop run started from codes alone cannot be settled by cycle 6.
     - void loop run
     - The run starts from the whole state stored at a pulse-aligned instant, and the void
       rule reads cycles 8 to 12.
     - Not built yet (one loop run a corner).
   * - W4
     - At beta 0.138 the gate and the lock window read the 20 ps step's tail.
     - gating figure biased
     - The gate and the lock window come first, in cycles 8 to 17, and the step at cycle 18 is
       read over cycles 18 to 36.
     - Not built yet (one loop run a corner).
   * - W5
     - The CPU budget closed only by leaving out the build, the unit tests, the cocotb bench
       and the flow.
     - CI over its CPU bound
     - Every CI step is budgeted from its measured CPU time, osc_op keeps only the runs that
       bound a row, and code sweeps go to a recorded make target (make amplitude-codes).
     - .ci/run's printed CPU time; osc_op and osc_tune keep only the runs that their rows
       read (about 24 and 25 CPU-minutes for five corners). The budget table by CI step is not
       written yet.
