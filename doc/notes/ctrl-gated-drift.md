# Residual drift of the gated frequency loop

The cocotb case offset sweep locks ctrl around the model plant at tt with beta 0.2 and 0.3 and
K of 8, 16 and 32, moves the injection's lock point in 0.1 ps steps over 0.8 ps, and reads D,
the drift per reference cycle, over the last 320 of 640 cycles at each step. With the pump step
of the plant (0.345 mV at 518 MHz/V, 0.28 ps of D) the loop should dither between the two
levels of D that straddle zero.

## First failure: the average lagged the pump at K = 8

At K = 8 the loop settled at a mean |D| of 0.34 ps (beta 0.2) and 0.62 ps (beta 0.3), and every
gated decision simply reversed the last pump. A gated pump changes D by 0.28 ps, which moves
the locked phase by D/beta, 0.9 to 1.4 ps. The alignment follows that through the
synchronisers' latency of three logic cycles, and the running average (weight 1/8) lags
further, so at the next gate the held refdel code was still 1.5 ps from the ordinary
threshold, against a gated signal of 2D, about 0.5 ps.

Two changes fixed the mean. After each gated pump the fine code moves by PUMP[4:3] codes (1 by
default) the way the pump moves the locked phase, and in FTL and LOCKED the fine code waits two
pairs after each step, which keeps its dither within about a code. The settled |D| is now at
most 0.34 ps in every run of the sweep.

## Remaining miss: the largest |D|

The largest |D| within a window is still 0.48 ps in each of the six runs, at some positions of
the lock point on the fine grid and not at others. The held code is a whole fine code, so it
can sit up to half a code (0.37 ps) from the threshold that the ordinary decisions balance.
The gated decision compares 2D with that offset, so the loop can centre its dither up to
0.19 ps from zero, and one pump step (0.28 ps) beyond that is 0.46 ps. D comes in steps of
0.28 ps, and the level above 0.21 ps is 0.48 ps. Meeting 0.4 ps at every lock point needs a
fine refdel step under about 0.5 ps or a pump step under about 0.21 ps (0.14 MHz at 3.2 GHz).
Spreading the held code over floor and ceiling from gate to gate by its fraction, tried with
the nudge alone, made K = 8 worse (settled |D| 0.51 ps), so it was left out.

## Runs

All figures are from the logic bench (`python3 benches/logic.py`), ctrl around the model plant
at tt with the detector noise of 0.1 ps that the plant assumes. No transistor run was made.
