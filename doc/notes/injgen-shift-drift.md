# injgen: what a pulse does to the tank's crossings

The first injection bench fitted a line to the displacement of the crossings over the 2 ns after
a 100 ps pulse and read its slope as a drift per reference period. That extrapolated a decaying
excursion about 3.3 times, and it mixed two effects: the crossing pulled under the pulse, and
the slow recovery of a tank whose boost pair sat in triode, so that its capacitance moved with
the 11 % dip of the swing (osc-headroom.md). It gave 5.8 ps of drift at tt.

The bench now compares a pulsed run with a free run, the same deck with inj_en low, crossing by
crossing (both edges of outp - outn). Both start at 0 and the pulse comes 10.5 ns later, so the
crossings before it agree to within the time step's floor (about 0.01 ps), which the bench
prints. Nothing is extrapolated. The displacement one reference period after the pulse is read
as the mean of the two crossings around that time. Two pulses 10 ps early and late of a crossing
give beta and the displacement at zero error. A third run aims at the lock point, where the
displacement one period on is zero, and a fourth makes one secant step from it, since the
displacement bends a little with the error.

In the lock run the bench prints the shift of the crossing under the pulse, the spread of the
remaining crossings of that reference cycle (recovery), the displacement one period on (close
to zero by construction), and the swing dip, each half cycle against the same one of the free
run, so that a swing still drifting in both runs drops out.

| corner | crossing shift | recovery, peak to peak | at zero error, one period on | swing dip |
|---|---|---|---|---|
| ss | 0.48 ps | 0.13 ps | 0.11 ps | 0.29 % |
| tt | 0.56 ps | 0.14 ps | 0.25 ps | 0.23 % |
| ff | 0.62 ps | 0.18 ps | 0.39 ps | 0.32 % |

These are from the schematic (build/runs/injgen/r2_tt, r2_ss, r2_ff) at the bench's 6.25 ps
step, with the amplitude loop's integrator started at its presets. The 1.56 ps step was not
run. The faster gate edges of injgen-gate-edges.md raised the swing dip from 0.16 to 0.23 %
over the corners to 0.23 to 0.32 %, and took the crossing shift at tt and ff down by 0.07 and
0.06 ps (against build/runs/injgen/base_tt and base_ff). Each corner takes
2.2 to 2.6 CPU-minutes.
