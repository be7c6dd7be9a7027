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
