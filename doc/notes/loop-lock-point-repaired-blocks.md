# Lock point after the tank repairs

With the repaired outbuf, injgen, cp and the amplitude loop in the whole IP, the loop bench's
lock-point runs did not settle at tt and ss in the signoff run of this tree (schematic, bench
loop, 6.25 ps step), so the bench stops before its loop run there. At ff they settled and the
loop run with ctrl acting locked (1.81 ps of drift, 1.86 ps of deterministic jitter on both
edges).

| corner | probes: 3.2 GHz at vctl, gain | first lock point | second lock point |
|---|---|---|---|
| tt | 0.732 V, 323 MHz/V | +10.39 MHz, div16 within 146 ps | -2.99 MHz, div16 moving 18.6 ps |
| ss | 0.704 V (band 3), 360 MHz/V | +10.80 MHz, div16 within 149 ps | -0.93 MHz, div16 moving 6.3 ps |

Two things show in these figures. The free-tank probes read the tank from 2.5 to 5 ns after the
start, while the swing is still settling under the amplitude loop, and they place 3.2 GHz about
10 MHz too low at both corners. The correction then divides by the probes' gain, which is about
25 % below the local gain that the cp bench measures at the lock point (415 MHz/V at tt), so the
second run overshoots to the other side. Twenty-two cycles from a start 10 MHz off also leave
div16 still moving.

The fix we intend is to take the gain for the correction from the two lock-point runs themselves
(a secant step, as the injection bench does) and to read the probes after the swing has settled,
with the integrator started from its preset. Neither is built yet, and lock_tt and lock_corners
stand in signoff/pending with these figures.

## Second attempt, at tt

A copy of the loop bench (build/runs/loop2, not in the tree) took a secant step from the two
lock-point runs and allowed a third. The third run, at vctl 0.7069 V, read +0.68 MHz between
pulses, so the secant step works, but div16 still moved 9.3 ps over its last ten cycles. The
first run had never locked (div16 slid 340 ps), so a gain built on it is meaningless; the two
locked runs give about 511 MHz/V. Each run starts about 50 ps from its locked place and injection
takes out only about 13 % of the error a cycle, so 22 cycles leave it moving 0.5 to 1 ps a cycle.
Holding 2 ps needs about 34 cycles or a start closer to lock. The tank's frequency between
pulses also drifted by about 0.04 MHz a cycle at fixed vctl, which may be the amplitude
integrator settling from its band-3 preset (vint was not saved, so this is not confirmed).

With the settle check overridden, the loop run with ctrl acting locked with 0.71 ps of drift
and 1.40 ps of deterministic jitter on both edges (7.29 mW analog), but its step response was
void, because the lock point spanned 9.3 ps. The sign runs failed again: both gated decisions at
cycle 8 pumped down. With the gate moved to cycle 20 in a 24-cycle run, the fast run still
pumped down although div16 was then 9.3 ps after refd, and dec was high in every cycle. Inside
the whole IP the detector's decision point therefore sits more than about 9 ps from refd's
crossing, which a 0.03 % detune (about 10 ps of locked phase) cannot cross. This has to be
measured before the sign runs can pass.

## What became of it

The search now runs outside CI and CI repeats its result once a corner
(doc/notes/loop-lock-point-search.md). With the start read from the deck and the first pulse
placed by the runs' own settling, every corner's lock point settles within 0.3 ps over its last
ten cycles.
