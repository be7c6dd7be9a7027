# Lock points at a fixed amplitude code

With the tail DAC in place of the amplitude integrator, a lock point holds an amplitude code
(`amp_code`) where it held `vint`. The search (`make loop-presets`) starts each corner at the code
that model/amplitude_code.py gives for the band, sets it on a0 to a5 from DC sources, and reads
swing_lo, swing_mid and swing_hi as cycle means over the cycles it judges. A flag high for more
than half of them moves the code the way ctrl would (up on swing_lo, down on swing_hi) before the
next run, and a run whose flags ask for a step is never stored. The loop run sets the same code
through ctrl's preset (`dut.amp.code`), and ctrl must not step it there (row loop_amp_hold). In
every run of the searches below the measured codes held the swing inside the window: tt band 4 at
code 20 (0.1764 V a side), ss band 3 at 28 (0.1749 V) and ff band 4 at 12 (0.1696 V), schematic.

## The search read the wrong cycles

The search judged a run by clk_out's error span and div16's drift over its last ten cycles
(12 to 21 of 22), while the loop run reads cycles 8 to 13 for its void rule and 8 to 17 for
lock_drift_ps and dj_pp_ps. With the integrator the two windows saw the same settled tank. At a
fixed code they do not, because the swing is still moving when the loop run reads it. It rises by
about 1.3 mV over the first 30 ns after the kick start and falls back by about as much over the
next 80 ns, and clk_out's error follows it with a ramp of about 0.1 ps a cycle late in the run.

| run (schematic) | swing at cycle 1, 6, 21 (mV a side) | clk_out error span, cycles 12 to 21 | cycles 8 to 13 |
|---|---|---|---|
| tt, presets3 search_3 | 176.2, 177.5, 176.4 | 0.20 ps | 1.33 ps |
| tt, presets4 search_2 | 176.3, 177.5, 176.4 | 0.50 ps | 0.09 ps |
| ff, presets6 search_0 | 169.6, 170.8, 169.5 | 0.13 ps | 1.05 ps |
| ss, presets4 search_0 | 174.5, 175.6, 174.8 | 0.24 ps | 0.18 ps |

A start whose first-pulse error decays just as the swing's ramp sets in flattens the last ten
cycles and leaves cycles 8 to 13 ramping by a picosecond, so the loop run on it would be void. The
search moved the start toward such points at tt and ff, and in six runs a corner it found no run
that met its span, drift and refd rules together. We changed three things in model/bench.py. The
lock-point figures (detune, span, drift, flags, swing) are read over cycles 8 to 17, the start
interpolated from two runs flattens those cycles, and a run that is settled but whose refd misses
bbpd's flip runs again with only the refdel code moved, since refdel moves refd and not the tank.

## Runs

The searches ran in rounds, each from the stored lock point that the round before left, with the
first run of a later round taken from a recorded run of the round before. Their command logs are in
the run folders below, and doc/runs/loop-presets.txt now records the later unattended round
(loop-lock-point-unattended.md).

| round | folder | what it gave |
|---|---|---|
| 1 | /work/runs/loop/presets1, presets2 | presets2 was stopped in its first runs; presets1 stopped after two runs a corner, since the amplitude block's DAC unit changed under it (4.34 to 3.95 uA at tt); at the stored vctl the tank ran 5.7 to 9.7 MHz slow at the provisional codes (0.151 to 0.159 V a side) |
| 2 | /work/runs/loop/presets3 | six runs a corner at the measured codes, none stored (the last-ten-cycles rule above) |
| 3 | /work/runs/loop/presets4, presets5, presets6 | ss stored (search_0); ff stored from a start that flattens the last cycles, then found void over 8 to 13 and searched again; tt stopped |
| 4 | /work/runs/loop/presets7 | ff on the corrected rule |

The tt lock point is presets4 search_2, whose figures were read again with the corrected rule
(read_lock_point on its wave) and written by write-presets from /work/runs/loop/presets4_tt_run2.
Its first placement (/work/runs/loop/place_ttff/tt) stopped because that run's refd sat on bbpd's
flip, so the bbpd deck on the run's own edges could not repeat the run's decision. Placed again
from refdel (5, 110), refd goes to (5, 114) for a flip at -10.02 ps (/work/runs/loop/place_tt2/tt).
ss kept (5, 83) for a flip at -14.71 ps (/work/runs/loop/place_ss/ss), and ff kept (6, 35) for
-6.27 ps (/work/runs/loop/place_ff/ff). The loop runs on these points met every loop row with the
code held (/work/runs/loop/loop_tt, loop_ss, loop_ff).

| corner | code | lock_drift_ps | dj_pp_ps | gate_excursion_ps | detune (MHz) | span (ps) |
|---|---|---|---|---|---|---|
| tt | 20 | 1.43 | 1.26 | 0.89 | -0.267 | 0.100 |
| ss | 28 | 2.24 | 1.64 | 1.33 | +0.354 | 0.163 |
| ff | 12 | 1.01 | 0.80 | 0.39 | +0.145 | 0.130 |
