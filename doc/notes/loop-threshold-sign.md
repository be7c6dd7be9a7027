# Sign of the threshold calibration

The loop bench finds the detector's threshold in place: in a first run the pump carries the
phase slowly through it, and the pump turns where div16 - refd equals the threshold (11.8 ps
at tt, 13 ps in an earlier run). The bench then moved refdel by that threshold. It moved refd
later, where it must move it earlier, because the pump must turn when div16 sits on its locked
edge, so refd must come ahead of that edge by the threshold. The error doubled the misplacement to
about 24 ps. In the loop run at tt (schematic, bench loop) the phase then ran 46 ps past the
lock point before the pump turned, the drift over the last ten cycles was 8.7 ps against the
5 ps row, and the two short runs that check the tracking path's sign both moved vctl upward,
so the bench failed, as it must when vctl does not return toward lock from both sides.

The fix is to move refd ahead by the threshold (refdel_code with delay - threshold in
model/bench.py's calibrated), with a unit test that a threshold of +10 ps moves the code's
delay by -10 ps. It is not in the bench yet, because it has not been run on the whole IP, so
lock_tt stays open in signoff/pending.

The tracking-sign runs have a fault of their own. They start with vctl 30 mV above or below
its locked value, and that changes the tank's start-up, so the divider settles into another
state and div16 lands four to eight output periods away from refd. A check of those runs with
the threshold fix (schematic, tt, run by hand from the loop deck) pumped dn on all nine
decisions in both, and vctl first rose by the varactor's start-up charge. A sound check keeps
the tank's start as in the loop run and detunes the reference instead (a period 0.1 % short or
long), then compares vctl at the end of the two runs with each other, so that the common
start-up rise cancels.
