# ctrl alignment skipped its coarse steps

With the locked div16 edge 150 ps from where tracking left refd (cocotb case
pull_minus_150_tt, logic bench, ctrl around the model plant at tt), INJECT ran into its
time-out of 300 logic cycles and the sequence ended in CAL_FAIL. The alignment never took a
coarse step. It walked the fine code one code per logic cycle, with a coarse step and a
92-code jump at each end of the fine range, and had moved about 170 ps when the time-out came,
because the injection's own pull of up to a quarter tank period (78 ps) adds to the 150 ps.

## Cause

The coarse search handed over to the fine code on the first pair of decisions that split. The
pairs that reach the alignment first in INJECT come from the last logic cycles of TRACK, two
cycles late through the synchronisers, and the bang-bang loop of TRACK splits them by design.
The first update therefore always switched to the fine code.

## Fix

The coarse search now lets its first 8 pairs pass, which covers the synchronisers and the
injection's pull-in (about 1/beta reference cycles). After that, each run of 8 pairs steps the
coarse code when 6 or more agree, and hands over to the fine code when a run splits or turns
back.

## Runs

After the change, the logic bench (`python3 benches/logic.py`, model plant) locks every pull
case: pull_minus_150_tt 7.43 us after release with refdel 6/46, pull_plus_150_tt at 7.43 us
with 1/107, pull_plus_150_ss and pull_minus_150_ss at 8.23 and 8.39 us, pull_plus_150_ff and
pull_minus_150_ff at 8.39 and 7.91 us. These are model figures. No transistor run was made.
