# CI at five corners: time-outs and CPU

With the locked limits at five corners every short bench runs at sc and fh as well, and the
loop bench runs at tt, ss and ff (it stops at once at sc and fh, which have no lock point yet).
The first clean-clone .ci/run of this tree (commit c914786, 8 cores, nothing else running) ended
SIGNOFF OPEN in 2915 s of wall time and 20800 s of CPU, 347 CPU-minutes against the 200 that CI
must stay under.

## osc_op timed out at ff

osc_op at ff had not finished after its 10 minutes, so sign-off voided its ff figures and the
rows that held there before (tank_swing, tank_swing_stress, the margins, amplitude_preset) fell
under the pending rows of sc and fh. The start-up at ff alone ran over 7 minutes with the
machine otherwise idle. The bench's deck is unchanged at ff, so the cause is the machine: the cp
bench took 123 s of CPU at tt here against 81 to 96 s in earlier runs (doc/notes/cp-bench-time-step.md),
and on 8 busy cores the runs slow down by another 20 % or so. The time-outs were raised to 30
minutes for osc_op, 20 for injection and 110 for the loop bench, whose tt corner took 47 minutes
of wall time in that run.

With those time-outs the clean-clone run of commit d2dd9b9 gave osc_op's ff figures again (least
swing 0.177 V, stress 1.439 V, vint drift -4.8 mV, all within their rows). Its start-up at ff
took 10.5 minutes and the whole bench about 13.5. That run took 3180 s of wall time and 22939 s
of CPU, 382 CPU-minutes.

## Where the CPU goes

Read from the run folders' time stamps in that run (wall time of each single-threaded run):

| part | CPU-minutes |
|---|---|
| loop bench at tt (lock point 15, detector decks 5, loop run 26, two sign runs 18) | about 64 |
| loop bench at ss and ff | about 43 and 48 |
| short benches, each corner (osc_tune 9, osc_op 8, injection 4, outbuf 3.5, dividers 3, refdel_range 2.7, cp 2.5, refbuf 2, bbpd 2, the rest 0.5) | about 38 |
| short benches, five corners | about 190 in the first run, about 225 once osc_op completes at ff |

Nothing has been cut yet, and the figure stands in signoff/pending as ci_cpu_time. The largest
single saving is the loop bench's 22-cycle lock-point run and the detector decks on its edges,
about 20 CPU-minutes a corner, which a stored in-place flip and the void rule on the loop run's
own first cycles could replace. On 2 cores this CI would take about 175 minutes and be stopped
at 120.

## What was cut

The loop bench now runs the specification's two-run form (doc/notes/loop-two-run-form.md): a
20-cycle lock run at each corner with a lock point and the two sign runs at tt, about 13
CPU-minutes a corner and 31 at tt on a loaded machine. The lock point, refd's placement and the
step response run outside CI (make loop-place, make loop-step). The block benches run coarser
steps where their rows hold within stated tolerances (doc/notes/ci-bench-time-blocks.md): about
41 % off refbuf, refdel_range, dividers, bbpd and outbuf together.

The tank benches were measured the same way and kept as they are. osc_tune's middle runs set the
slope toward each range end, and a straight line between the end runs moves the ends by 0.5 to
5 MHz; its end runs are not fully settled at 10 ns at ss and fh already. osc_op's start-up must
last 0.6 us because the tank at sc is dead until about 0.45 us, and its band runs are 14 ns by the
definition of amplitude_preset. Every injection run is read by a row. A start-up deck with injgen
reduced to its off switch saved a quarter of osc_op's start-up but moved the settled swing at ff by
2.4 mV and the tank supply by 4.5 %, so the bench keeps the whole block.

Eight runs at once cost about 1.3 times the CPU of one run alone here (eight copies of the cp
bench: 138 s each against 105 s alone, 120 s with four at once), so sign-off now runs at most six
at a time.

## The clean-clone run of e1e2307

With the loop bench in its two-run form, the block benches cut and osc_tune's runs at both
temperature ends, the clean-clone .ci/run of commit e1e2307 (8 cores, sign-off at three runs at
once) ended SIGNOFF OPEN in 4185 s of wall time and 13243 s of CPU, 221 CPU-minutes against the 200
that CI must stay under. Read from the run folders' file times:

| bench, five corners | CPU-minutes |
|---|---|
| loop (tt, ss, ff; sc and fh stop at once) | 55 |
| osc_tune | 47 |
| osc_op | 38 |
| injection | 20 |
| cp | 14 |
| dividers | 11 |
| bbpd | 10 |
| outbuf | 9 |
| refdel_range | 8 |
| refbuf | 4 |
| cp_ends, logic, bias, cp_window | 3 |

The interrupted run of 90a8faf, at six runs at once, gave about 210 CPU-minutes for the same
benches without osc_tune's new runs, so three runs at once saved nothing that this machine's
spread between runs shows. The tank benches (osc_tune, osc_op, injection) are half of the budget,
and the loop bench a quarter. No further cut has been made, and the figure stands in
signoff/pending as ci_cpu_time.

