# Residual drift of the gated frequency loop

The cocotb case offset sweep locks ctrl around the model plant at tt with beta 0.2 and 0.3 and
K of 8, 16 and 32, moves the injection's lock point in 0.1 ps steps over 0.8 ps, and reads D,
the drift per reference cycle, over the last 320 of 640 cycles at each step. The case fails
when the mean |D| (settled) or the largest |D| in any window passes 0.4 ps. The pump step of
the plant (0.345 mV at 518 MHz/V) changes D by 0.28 ps, so D can only take levels 0.28 ps
apart, and the loop has to settle on a level near zero or dither between the two around it.

## First failure: the average lagged the pump at K = 8

At K = 8 the loop settled at a mean |D| of 0.34 ps (beta 0.2) and 0.62 ps (beta 0.3), and every
gated decision simply reversed the last pump. A gated pump changes D by 0.28 ps, which moves
the locked phase by D/beta, 0.9 to 1.4 ps. The alignment follows that through the
synchronisers' latency of three logic cycles, and the running average (weight 1/8) lags
further, so at the next gate the held refdel code was still 1.5 ps from the ordinary
threshold, against a gated signal of 2D, about 0.5 ps.

Two changes fixed the mean. After each gated pump the fine code moves by PUMP[4:3] codes (1 by
default) the way the pump moves the locked phase, and in FTL and LOCKED the fine code waits two
pairs after each step, which keeps its dither within about a code. The settled |D| then stayed
within 0.34 ps in every run of the sweep.

## Second failure: the largest |D| at some lock points

The largest |D| was still 0.48 ps in all six runs, at some positions of the lock point on the
fine grid and not at others. In the run with beta 0.2 and K = 32, D dithered between -0.21
and -0.48 ps for a whole step while refdel was held at codes 28 and 30 in turn.

The gated decision compares 2D with the offset q of the held code from the ordinary threshold.
A rounded code leaves |q| up to half a code, 0.37 ps. Because each pump moves the locked phase
by 1.3 to 1.9 codes, the two levels of a dither are held at different codes with different
offsets. A pair of levels a and a + 0.28 ps is stable when 2a is below q at the lower level and
2(a + 0.28 ps) is above q at the upper one, which allows any a from -0.46 to +0.19 ps. The
running average added a bias of its own. It kept three fraction bits and took a floored 1/8
of the error, so it stopped moving while the fine code sat less than a code above it.

Spreading the held code over floor and ceiling from gate to gate did not help. The threshold
then jumps by a whole code (0.37 ps of D) between gates, more than the 0.28 ps between levels,
and the loop wanders over three levels (settled |D| 0.51 ps at K = 8).

## Fix: a bracketed threshold

We keep pumping at every gate with the rounded code until the gated decision has turned twice,
which is as fast as before from a large error. From then on a gate is one of two kinds.

| gate | refdel held at | pump |
|---|---|---|
| probe | the code below the average, or the code above it, in turn | no |
| pump | one code beyond the last probe, away from the bracket | yes |

The two codes around the average bracket the threshold, and D between them (a window 0.37 ps
wide at tt that contains zero) is left alone. When two probes in a row find D outside the
bracket on the same side, the next gate pumps. Its refdel code lies one code further out, so
its decision has a whole code of margin over what the probes saw, even if the average has
moved by one code meanwhile. Any level inside the bracket is at most 0.37 ps from zero, and one
always lies inside because levels are 0.28 ps apart. The second probe makes a pump on one noisy
decision unlikely. The average now keeps five fraction bits, which shrinks its dead band to a
quarter of a code.

The gate pattern is unchanged: inj_en still drops for one logic cycle, and a probe only leaves
pump_en low. A run that enters FTL, as the loop deck's d_cosim runs do, pumps at its first
gates as before.

## Results

Logic bench, ctrl around the model plant at tt with the plant's detector noise of 0.1 ps.

| beta | K | settled \|D\| before (ps) | after (ps) | largest \|D\| before (ps) | after (ps) |
|---|---|---|---|---|---|
| 0.2 | 8 | 0.32 | 0.21 | 0.48 | 0.21 |
| 0.2 | 16 | 0.34 | 0.21 | 0.48 | 0.21 |
| 0.2 | 32 | 0.34 | 0.07 | 0.48 | 0.21 |
| 0.3 | 8 | 0.34 | 0.21 | 0.48 | 0.21 |
| 0.3 | 16 | 0.34 | 0.21 | 0.48 | 0.21 |
| 0.3 | 32 | 0.34 | 0.21 | 0.48 | 0.21 |

All 27 cases and the Icarus reset test pass, and the lock times from release are unchanged
(7.43 us at tt, 7.91 us at ss, 7.59 us at ff). The planted fault (track held high in FTL and
LOCKED) still fails offset_sweep_settled.

A wider sweep was run with the same plant outside the bench: tt with beta 0.2, 0.27 and 0.3,
ss (beta 0.19) and ff (beta 0.37), K of 8 and 32, eight reference frequencies from 199.91 to
200.09 MHz to move the levels of D against zero, and 16 steps of the lock point. The largest
|D| of those 80 runs was 0.37 ps (ff, where a fine code is 0.58 ps), against 0.74 ps before
the fix, when 71 of the 80 runs passed 0.4 ps. With the detector noise raised to 0.25 ps, 27 of
those runs gave at most 0.40 ps, against 0.84 ps before.

## Runs

All figures are from the logic bench (`python3 benches/logic.py`) and the wider sweep above,
ctrl in Icarus around the model plant. No transistor run was made.
