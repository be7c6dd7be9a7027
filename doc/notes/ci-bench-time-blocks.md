# CI time of the block benches

The benches of the blocks around the tank (refbuf, refdel_range, dividers, bbpd, outbuf) took
12.8 to 15.5 CPU-minutes a corner, and cp another 2.3 to 2.5. Nearly every deck here runs at a
fixed step that ngspice never has to cut, so a deck's time is its length over its step, and the
cuts below shorten runs, thin the bisection and lengthen the step only where no row reads the
difference. Every row reads the same at all five corners before and after, within the
tolerances given below, and the figures that fail today (outbuf at sc, its slope at fh) fail in
the same way.

## What each bench runs now

| bench | before | now |
|---|---|---|
| refbuf | 45 ns at 2 ps, judged from 12 ns | 33.5 ns at 5 ps, judged from 3 ns over three clk_ctl periods |
| refdel_range | 18 code runs at 2 ps, first edge at 0.3 ns | the same codes at 5 ps, first edge at 0.1 ns |
| dividers | 3.2 GHz run of 40 ns with the real detector on div16 | 37 ns with the detector estimate that the range runs use |
| bbpd | bisection of 14 steps (16 decks) | 10 steps (12 decks) |
| outbuf | 128 points a tank cycle | 64 points a tank cycle |
| cp | unchanged | unchanged |

refbuf gives its settled delay and skew from the first reference edge at every corner (from the
edge at 1.05 ns on, the delay and both skews repeat within 0.1 ps at all five corners), so the
window starts at 3 ns and holds exactly three clk_ctl periods, the fewest that measure.frequency
reads. Its power is now the mean over those whole periods. The old window of 33 ns held 6.6 reference cycles, and
the buffer draws about twice as much in every other cycle, which is why refbuf_power_mw moved by
several percent while no row reads it.

refdel_range's delays each grow by 0.3 to 0.8 ps at 5 ps against 2 ps, and the span by 0.3 to
0.7 ps. The span row has at least 94 ps of margin, and the fine step moves by less than 0.001 ps.
The first edge comes at 0.1 ns instead of 0.3 ns, because the operating point holds every node
until then. model/bench.py calls the same deck for the loop's refdel table and keeps 2 ps there
(deck's default step), so the loop sees only the earlier edge. The loop bench was not run with
this change.

In the dividers bench the real detector's six flip-flops more than doubled the nominal run. The
estimate (two 2u/0.13u gates and 5 fF) loads div16 more than the detector's input inverter, so
the count is judged against the heavier load. div16 is 4 to 6 ps later with it, which moves
div_delay_ps and div_static_delay_ps, and no row reads either. The 3.2 GHz window is 21 ns
instead of 24, which still holds two rising div32 edges at any phase. The 16 ns of settling
stay, because the chain starts from rest and div16's first period at sc reads 16.1 tank
periods at 8.7 ns.

bbpd's bisection over 120 ps now ends at 0.12 ps instead of 7 fs, so bbpd_offset_ps is read to
0.06 ps and bbpd_window_ps now gives that resolution (0.117 ps) wherever the latch settles
outside it. model/bench.py keeps the default of 14 steps (threshold's steps argument).

outbuf's figures at 64 points a cycle (4.9 ps) agree with those at 128 to within 0.013 % of duty
and 0.0007 ps/% of delay slope at every corner, and the mismatch samples keep their count of 10.
Its settling of 16 cycles stays, because the duty still moves by about 0.3 % between cycles 10
and 16 at tt, and so does the calibration run, because the swing is still falling at its end.

## Measured

Each bench was run with `signoff sim signoff/reuvix.toml BENCH --corner C -j 1` under
`/usr/bin/time` (user plus system CPU, minutes), on the schematic, before the change
(/work/runs/block-time/base, a copy of the tree at the commit before) and after it
(/work/runs/block-time/after). Other ngspice runs shared the 8 cores throughout.

| bench | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|
| refbuf | 1.90 to 0.69 | 2.22 to 0.79 | 2.43 to 0.91 | 2.16 to 0.83 | 2.11 to 0.67 |
| refdel_range | 2.72 to 1.34 | 2.86 to 1.62 | 3.76 to 2.27 | 2.96 to 1.62 | 2.53 to 1.24 |
| dividers | 2.97 to 1.99 | 2.67 to 2.32 | 3.74 to 2.72 | 3.40 to 2.10 | 2.82 to 1.87 |
| bbpd | 1.88 to 1.73 | 2.08 to 1.95 | 2.68 to 2.80 | 2.12 to 2.19 | 2.22 to 1.79 |
| outbuf | 3.29 to 1.84 | 3.24 to 2.17 | 2.88 to 1.83 | 3.63 to 2.41 | 3.39 to 1.77 |
| all five | 12.77 to 7.58 | 13.08 to 8.86 | 15.49 to 10.53 | 14.27 to 9.15 | 13.07 to 7.34 |

The load average rose from about 6 to about 8.5 during the sc, ff and fh runs after the change,
which is why bbpd reads slower at sc and ff although it runs four decks fewer. Runs of the old
and the new tree side by side at tt (/work/runs/block-time/paired) give the cleaner comparison.

| bench at tt, side by side | before (s) | after (s) |
|---|---|---|
| refbuf | 127.4 | 42.5 |
| refdel_range | 170.4 | 87.7 |
| dividers | 193.9 | 133.6 |
| bbpd | 126.7 | 107.4 |
| outbuf | 215.4 | 121.4 |
| all five | 833.8 | 492.6 |

These are the row figures that moved at all, before and after:

| figure | tolerance | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|---|
| refdel_range span_ps | 1 ps | 578.70 / 579.20 | 790.59 / 790.92 | 781.31 / 781.60 | 424.33 / 424.97 | 448.80 / 449.52 |
| refdel_range fine_over_coarse | 0.01 | 1.3070 / 1.3061 | 1.1681 / 1.1669 | 1.2980 / 1.2971 | 1.4189 / 1.4140 | 1.3627 / 1.3582 |
| outbuf delay_slope_ps_pct | 0.001 ps/% | 0.00884 / 0.00879 | 0.03135 / 0.03127 | none / none | 0.00122 / 0.00112 | 0.07958 / 0.08029 |
| outbuf sigma of duty_pct (%) | 0.005 % | 0.1327 / 0.1345 | 0.2272 / 0.2280 | none / none | 0.1146 / 0.1146 | 0.1293 / 0.1303 |
| outbuf duty, mean - 3 sigma (%) | 0.02 % | 49.723 / 49.714 | 49.361 / 49.356 | none / none | 49.869 / 49.858 | 49.775 / 49.768 |
| outbuf duty, mean + 3 sigma (%) | 0.02 % | 50.520 / 50.521 | 50.724 / 50.724 | none / none | 50.556 / 50.546 | 50.551 / 50.550 |
| outbuf power_mw (row at tt) | 0.005 mW | 2.4003 / 2.4005 | 2.0125 / 2.0123 | 0.9617 / 0.9615 | 2.8116 / 2.8122 | 3.5464 / 3.5473 |

refbuf's clk_ctl_mhz reads 100 everywhere, and every 0/1 row of refdel_range, dividers, bbpd
and outbuf reads as before. outbuf at sc fails as it did: clk_out does not follow the tank, the
nominal run prints only drive_swing_mv, power_mw, toggle_swing_mv and toggles_100mv = 0, and the same three
mismatch samples print a duty figure before failing (59.1, 36.2 and 45.9 % against 59.9, 37.1
and 48.3 %, from a clock that skips cycles). The fh slope still misses its row.

cp was left as it is. Its fine and track decks feed the rows in mV and, with the gain deck, the
rows in MHz, and its kick deck gives kick_loop_mv. The kick deck's last 6 ns carry only the
in-pulse figures of doc/notes/cp-varactor-filter.md (about 18 s of CPU a corner), and could move
to a make target.
