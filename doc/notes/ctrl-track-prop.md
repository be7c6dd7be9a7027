# Tracking without injection needs the proportional kick

In TRACK, ctrl runs a bang-bang PLL with the track current on every decision and the
proportional path on. With a kick of 2 ps per decision in the model plant, TRACK hit its
time-out of 250 logic cycles at ss and ff and at 195 and 203.09 MHz (logic bench, model
plant), and those cases ended in CAL_FAIL.

## Cause

One track step (5.1 mV) changes D by about 1.9 ps a reference cycle at tt. A bang-bang loop
whose proportional kick is no larger than its integral step per decision rings instead of
settling, so the decisions never split evenly and TRACK's exit (two balanced windows of 16
pairs) was not met.

## Fix

cp's proportional resistor (XRZ, about 2.9 kohm) is sized for a kick of about three integral
steps in track, and the plant now uses that ratio, which is 5.5 ps at tt. TRACK then settles in
0.5 to 1.2 us at every corner and reference frequency of the bench. The ratio is a design
value and no bench measures it yet, so cp's bench should print the kick as a phase (prop_step_mv
times the gain at vmid and the pump pulse's width, over the tank frequency), and the plant
should take it from there.

## Runs

Logic bench (`python3 benches/logic.py`), model plant. No transistor run was made.
