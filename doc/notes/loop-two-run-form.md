# The loop bench in two runs

The whole IP costs about 36 ms of CPU a time point on this machine with nothing else running:
about 1000 PSP transistors, 3.5 Newton iterations a point, and 90 % of the time in the devices'
load (a 15 ns piece of the tt lock-point deck with `rusage all`: 2441 points, 8597 iterations,
87.8 s). At the 6.25 ps step that is about 29 CPU-seconds a reference cycle, and about 37 once
eight runs share the machine. Looser tolerances did not help: reltol 2e-3, abstol 1e-10 with
vntol 1e-5, or both, saved 3 to 7 % of the iterations. The architecture's loop run (a 22-cycle
lock-point run, the detector decks and 44 cycles after a 20 ps step) took 26 to 30 CPU-minutes a
corner, so five corners of it alone would use most of CI's 200 CPU-minutes. That is the
specification's case for two runs in its place, and the loop bench now works that way.

## Ten cycles on transistors, at every corner

The lock run starts the whole IP in lock from the stored lock point, with ctrl's RTL in the deck
through d_cosim, and lasts 20 reference cycles. ctrl's gate counter is preset so that the pulses of
cycles 14 and 15 are skipped and the gated decision pumps in cycle 16. The figures are taken as
follows.

| cycles | figures |
|---|---|
| 8 to 13, settled, before the gate | locked phase, the void rule (e spans at most 0.5 ps), the tank between pulses, div16's count |
| 14 to 17 | gate_excursion_ps against the mean e of cycles 9 to 13 |
| 12 to 13 against 18 to 19 | the correction's sign: a late div16 must speed the tank between pulses and an early one slow it, and vctl must follow the pump |
| 10 to 19, the last ten | lock_drift_ps, dj_pp_ps, analog power, vctl ripple |

At tt the two sign runs follow as before. The lock point itself no longer runs in CI. `make
loop-place` runs it once more at each corner, finds bbpd's flip on that run's own refd and div16
edges, and writes the code, the locked phase and the edge places into model/loop_preset.py. The
lock run's own settled cycles must then agree with it: at tt the locked phase came out 0.05 ps from
the stored one and the tank 0.159 MHz fast against 0.161.

## The step response

The step response on transistors is the target `make loop-step`: ten settled cycles, then the
reference 20 ps late for 44 cycles with the gated decision 34 cycles after the step, about 30
CPU-minutes a corner. At tt it gave a first error of -16.16 ps, 2 ps reached 51.1 ns after the
step, lock drift 1.05 ps and dj 0.83 ps (doc/runs/loop-step.txt). doc/lock_transient.png is drawn
from that run.

The settling run with the behavioural oscillator and dividers (model/settling.py,
doc/notes/loop-settling-run.md) gave -16.61 ps and 57.0 ns at tt from the injection bench's beta.
It takes about 10 CPU-minutes a corner, because refdel, bbpd and cp stay on transistors and hold
the step near 6.6 ps from each reference edge to div16's edge.

## Runs

Lock runs with the code of this tree at tt, ss and ff (`signoff sim signoff/reuvix.toml loop`,
schematic; folders loop_tt, loop_ss and loop_ff of the designer's run area), and the placement
(doc/runs/loop-place.txt) and step run (doc/runs/loop-step.txt).

| figure | tt | ss | ff |
|---|---|---|---|
| span of e over cycles 8 to 13 (ps) | 0.077 | 0.084 | 0.119 |
| tank between pulses (MHz) | +0.159 | +0.057 | +0.105 |
| lock_drift_ps | 1.36 | 1.21 | 1.15 |
| dj_pp_ps | 0.83 | 1.39 | 0.79 |
| gate_excursion_ps | 0.71 | 0.31 | 0.65 |
| gated decision, pump, tank after it | late, up, +0.097 MHz | late, up, +0.112 MHz | late, up, +0.096 MHz |
| sign runs: phase split, vctl split | 10.36 ps, 0.441 mV | | |
