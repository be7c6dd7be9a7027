# Lock points searched outside CI

The loop bench used to find its lock point in every CI run: two probes of the free tank, then
up to two lock-point runs of 22 cycles that corrected vctl by the probes' gain. With the
repaired blocks those runs did not settle at tt and ss (loop-lock-point-repaired-blocks.md),
and three of them took about 30 CPU-minutes a corner, which CI cannot afford beside a 44-cycle
loop run with ctrl in the deck.

## What held the runs off their lock point

Three things, each measured on the whole IP (schematic, 6.25 ps step, runs in
build/loop_presets at tt, ss and ff).

- The reference's first pulse was placed 50 ps late. A run's start was read back as the
  reference's crossing of vdd/2, which lies half of the 100 ps PWL edge after the start that
  the deck is given, and the next run was then started from that crossing. Starts and gaps now
  count from the deck's own start.
- Even with the first pulse on the right place, a run starts off its lock point by a few tens
  of ps. The first pulse meets a tank whose swing and vctl have not yet felt the pulses, so the
  phase at which it locks is not the phase of the free tank at the first pulse. We fit each
  run's div16 error against the reference with final + amount x ratio^n, and the next run
  starts amount / ratio later, so that its first pulse meets the tank on the place where the
  earlier run settled. At the same vctl this is linear in the start, and one such move took
  tt's span over the last ten cycles from 11 ps to 1 ps.
- The amplitude integrator started from the osc_op preset (band 3, free tank). In lock it
  settles several mV away over about 40 reference cycles, and the tank's frequency follows it:
  at tt a start 15 mV lower put the tank 1.6 MHz faster between pulses. A 22-cycle run therefore
  drifted through its last ten cycles. Each run now fits the slow part of vint after its first
  six cycles, and the next run starts the integrator by that much nearer to where it settles.

## The search

`make loop-presets` runs `model/bench.py search` at tt, ss and ff through
model/loop_presets.toml, outside CI. It starts from the stored lock point where there is one,
and from the probes of the free tank otherwise. Each run moves vctl by the detune over the
gain (the secant of the last two runs once they differ), the start by the fitted first-pulse
error and the integrator by its fitted settling, until a run of 22 cycles holds the tank within
0.4 MHz of 3.2 GHz between pulses and clk_out within 0.4 ps over its last ten cycles. That
run's band, vctl, integrator start and reference start go into model/loop_preset.py, which the
script writes, and doc/runs/loop-presets.txt records every run of the search.

CI runs that stored lock point once more at each corner, in 22 cycles after a 10 ns free start,
and its figures are the loop bench's lock-point rows. A design change that moves the lock point
shows there as a detune or a span out of its row, and the search has to be repeated. The loop
and sign runs start from the same vctl, integrator and start, moved by whole free tank periods
so that refdel reaches div16.

## Result

The last round at each corner (doc/runs/loop-presets.txt) left these lock points, which CI runs
again (schematic, bench loop):

| corner | band | vctl (V) | between pulses against 3.2 GHz (MHz) | clk_out span, last ten cycles (ps) |
|---|---|---|---|---|
| tt | 4 | 0.70084 | +0.16 | 0.06 |
| ss | 3 | 0.66609 | +0.06 | 0.09 |
| ff | 4 | 0.64571 | +0.13 | 0.24 |

The search took 2 to 4 runs a corner from a stored lock point once the start was read from the
deck and interpolated between runs. Two runs still go wrong in it. A run far from lock reads a
detune that its own pull-in sets, so the search moves vctl only once div16 holds within 5 ps.
The single-ratio fit of the first-pulse error is poor when the settling has two parts (a fast
dip from the first pulse and a slower one from the swing and vctl), so the start is taken from
two runs at the same vctl wherever they exist.
