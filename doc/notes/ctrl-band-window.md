# Band refinement and the vctl window

REFINE steps the band toward vctl when tracking ends outside vmid +- 0.1 V. This only works if
some band always lands inside that window, that is, if the window spans at least the band
spacing at the varactor's gain near vmid.

## Failure

The first model plant tuned each band linearly with the gain averaged over the band
(243 MHz/V at tt, from osc_tune's range and overlap). The window then spans +-24 MHz against
a band spacing of 56 MHz. At fref = 195 MHz the logic bench (model plant, tt) ended in CAL_FAIL
by time-out after refining twice, with vctl at 0.477 V in band 5, while band 6 would have
needed 0.707 V. Both lie outside the window.

## Cause and fix

The varactor is steepest near vmid. The whole IP measured 523 MHz/V there at tt
(doc/notes/loop-sign-run-start.md), about twice the average. The plant now follows a tanh of
vctl with a knee of 0.145 V, which gives 518 MHz/V at vmid and the measured range at the
compliance ends. The window then spans +-45 MHz at tt, +-38 MHz at ss and +-54 MHz at ff, and
every reference case (195, 200, 203.09 and 205 MHz) locks with vctl in the window.

The margin at ss is small: +-38 MHz against a spacing of 55.5 MHz leaves 10 MHz of overlap
between neighbouring windows. The ss figure rests on the tt knee, because no bench measures
the gain at vmid at ss.

## Runs

Logic bench (`python3 benches/logic.py`), model plant. No transistor run was made.
