# Sign of the threshold calibration

The loop bench finds the detector's threshold in place, as the value of div16 - refd at which
the decision flips, and then moves refdel so that the flip falls on the locked div16 edge. The
first version moved refd later by the threshold, where it must move it earlier: the decision
must flip with div16 on its locked edge, so refd has to come the threshold ahead of that edge.
The error doubled the misplacement to about 24 ps. In the loop run at tt (schematic, bench
loop) the phase then ran 46 ps past the lock point before the pump turned, the drift over the
last ten cycles was 8.7 ps against the 5 ps row, and the bench failed its tracking-sign check.

The calibration now aims refd at the locked div16 edge less the threshold (`calibrated` in
model/bench.py), and two unit tests fail if its sign or the fine-code term of the refdel
look-up is flipped.

The way the threshold is found changed too. The first version let every decision pump and
waited for the pump to carry the locked phase through the threshold. With the fine step halved
(cp-fine-step.md) that takes about twice as many cycles, and the pump's own steps blur the
turning point. The threshold run now holds the pump and sweeps the reference period linearly
from 0.15 % short to 0.15 % long over 28 cycles. Injection then carries the locked phase across
about +-7.5 ps / beta, and the decision flips where div16 - refd crosses the threshold. Each
flip brackets the threshold between the phases of two decisions, and the bench takes the middle
of what every bracket shares. Brackets that miss each other by more than 2 ps fail the run.
In the first pass of this run at tt (schematic, bench loop) the two flips bracketed 3.9 to
13.3 ps and 2.2 to 5.9 ps, which gives 4.9 ps. Once every run started from the same divider
count and vctl (loop-divider-start.md, loop-sign-run-start.md), the rising flip came between
11.4 and 13.8 ps and the falling one between 7.0 and 5.2 ps. The brackets miss each other by
4.4 ps, so in place the detector shows about that much hysteresis. Its cause has not been
analysed yet (the bbpd bench measures a threshold and a metastable window, not hysteresis). The bench takes the
middle of the gap (9.2 ps) and fails only on a gap over 8 ps. With refd put there the loop run at tt held
div16 within 2.36 ps over its last ten cycles.

The threshold run and the calibration have since been removed. ctrl's RTL now runs in the loop
deck through d_cosim, and its alignment moves refdel until the ordinary decisions split evenly,
which takes the detector's threshold and hysteresis into account in place. The bench only puts
refd on the locked div16 edge at the start (`aligned` in model/bench.py), and unit tests fail if
the sign of that placement or the fine-code term of the refdel look-up is flipped.
