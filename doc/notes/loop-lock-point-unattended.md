# Lock points found without a hand in the loop

The lock-point search (`make loop-presets`, `search` in model/bench.py) now sets vctl on the
free tank and plans every start from the run before it. In the runs below a search from a
stored lock point took one to three full runs and up to three short runs of the free tank a
corner, where round 2 used six full runs a corner and stored none.

## vctl from the free tank

Every lock-point run starts the tank from the same kick and lets it run free for about 10 ns
before the first pulse. The search reads the free tank's detune (F) from the median spacing of
its last 16 edges before that pulse. F depends on vctl and the amplitude code only, so it reads
the same whether or not the run then locks. The detune between pulses (B), which the rows
judge, is set by the pull-in as well until the run has settled.

| runs (schematic) | vctl (V) | F (MHz) | B (MHz) | div16 drift, cycles 8 to 17 (ps) |
|---|---|---|---|---|
| tt, presets3 search_3 to 5 and presets4 search_0 to 2 | 0.70106 | +0.027 to +0.030 | -0.20 to -0.28 | 0.5 to 1.6 |
| tt, presets3 search_0 | 0.71818 | +8.29 | +4.07 | 51.7 |
| ss, presets3 search_0 | 0.67835 | +5.92 | +2.48 | 11.5 |
| ff, presets3 search_0 | 0.66823 | +4.39 | +2.80 | 1.9 |

In settled runs B - F stayed within 0.05 MHz at one corner and tree (-0.23 to -0.31 MHz at tt,
-0.20 to -0.25 at ss, +0.06 and -0.03 at ff). The search therefore aims F at minus that offset,
taken from its latest run whose div16 drifts under 5 ps, and from the stored point where it
holds `free_mhz`. A short free run is a lock-point run cut off after its first pulse (about
2.6 reference cycles). vctl moves by secant steps on such runs until F lies within 0.1 MHz of
its aim, at most three at a time, and the local gain they give (tt 488, ss 437 and ff 322 MHz/V
in the runs below) sets later steps.

The first thing a search from a stored point does is one short run at the stored vctl. If F
lies more than 0.5 MHz from the stored detune (0.2 MHz from `free_mhz` where it is stored),
the tank has moved, and vctl is set again before the first full run. A full run whose B lies
within 0.3 MHz keeps its vctl, because a vctl move plans the next start less well than a
run at the same vctl.

## The start from the run before

Moving the reference later by a few ps lowers div16's error in cycle n by that amount times a
response h(n). Two runs at one vctl give h(n) directly, and it is very close to r^(n+1).

| pair (schematic) | start apart | r |
|---|---|---|
| tt, presets4 search_0 and search_1 | 10.4 ps | 0.85 |
| tt, presets3 search_3 and search_4 | 11.7 ps | 0.85 |
| ss, presets3 search_4 and search_5 | 16.8 ps | 0.82 |
| ff, presets6 search_0 and presets7 search_0 | 8.8 ps | 0.83 |

Each full run gives the later start that leaves its own clk_out error flattest over cycles 8
to 17 (least squares on h, held within 50 ps). h comes from the latest pair where there is one,
and otherwise from r^(n+1) with the run's own settling ratio, or 0.85 where the fit is not
trusted. A change of vctl or code adds two moves of known size: a free tank faster by dF
brings div16 earlier at the first pulse by the start times dF / 3.2 GHz, and locks it earlier
by dF / 3.2 GHz x 5 ns / (1 - r). For example, at tt a tank 0.3 MHz faster takes the start
about 1 ps earlier for the first and 3 to 4 ps later for the second. Planned from recorded runs
at one vctl that spanned 0.4 to 1.6 ps, the next run is expected to span 0.18 to 0.35 ps, and
at tt below the plan took the span from 0.58 to 0.36 ps across a 0.6 mV move. The refdel code
of the next run comes from the error that div16 is expected to hold over cycles 8 to 17. The
settling fit's final value served before, and on a flat run it lay up to 6 ps away (presets3
tt search_4), so code_holds and the placement now read the held error too.

## Why round 2 stopped

Round 2 (/work/runs/loop/presets3) ended with no stored point at every corner after six runs.
Read again over cycles 8 to 17, its runs show three causes.

- Runs far from lock lost their steps. tt run 1 read +1.46 MHz with div16 drifting 28 ps, so
  vctl was held back and only the start moved. At ss the start moved on run 0's B of +2.1 MHz
  (the free tank read +5.9 MHz), and run 1 slipped.
- The last-ten-cycles rule still applied. tt runs 3 to 5 held cycles 12 to 21 within 0.2 to
  1.1 ps but spanned 0.65 to 1.4 ps over cycles 8 to 17, and each later start moved toward the
  wrong window.
- The run count ran out. ss run 5 settled on the corrected rule (+0.345 MHz, span 0.24 ps,
  drift 0.49 ps), but its refd lay 2.5 fine codes off the flip, so a seventh run was needed.

The corrected rule alone did not fix it. From these runs the new search would have set each
corner's vctl after its first run, and run 5 at ss would have been planned from run 4 at
11.1681 ns, where run 5 ran at 11.1683 ns.

## Placement on a deck that misses the run's decision

Once at tt the in-place bbpd deck decided otherwise than the run on the run's own edges, at
refdel (5, 117), and matched it with refd 7 fine codes earlier (/work/runs/loop/place_ttff
and place_tt2). `make loop-place` now runs the lock point once more with refd that far away
when this happens, and stops if the deck misses a second time.

## Runs

Searches on the tree before the CMOS repairs of this round (schematic, 6.25 ps step). The test
starts moved the stored vctl as a repair of the tank's loads would.

| corner | start of the search | short runs | full runs | stored point | B (MHz) | span, cycles 8 to 17 (ps) | run folder |
|---|---|---|---|---|---|---|---|
| tt | stored point, vctl +5 mV (F +2.46 MHz) | 3 | 2 | 0.70163 V, 10.3694 ns, (5, 106) | -0.017 | 0.363 | /work/runs/search/test1/tt |
| ss | stored point | 1 | 1 | 0.66589 V, 11.1683 ns, (5, 83) | +0.332 | 0.180 | /work/runs/search/test1/ss |
| ff | stored point | 1 | 1 | 0.65524 V, 10.4600 ns, (6, 35) | +0.113 | 0.294 | /work/runs/search/test1/ff |
| ss | stored point, vctl -5 mV (F -1.64 MHz) | 3 | 1 | 0.66464 V, 11.1664 ns | -0.192 | 0.238 | /work/runs/search/test2/ss |
| ff | stored point, vctl +5 mV (F +1.73 MHz) | 3 | 1 | 0.65477 V, 10.4592 ns | -0.023 | 0.287 | /work/runs/search/test2/ff |

On these points, placed by `make loop-place`, the loop bench met every loop row (schematic,
/work/runs/search/loop_test1_tt, loop_test1_ss and loop_test1_ff). At tt lock_drift_ps read
1.10 ps, dj_pp_ps 0.75 ps and gate_excursion_ps 0.23 ps at -0.003 MHz, and the sign runs split
by 10.52 ps and 0.438 mV.

## The lock points after the CMOS repairs

On the tree with the new bias currents, div_cml, outbuf and cp, `make loop-presets` ran once at
tt, ss and ff from the points above and stored every corner (/work/runs/search/presets_final,
doc/runs/loop-presets.txt). The free tank at the stored vctl had moved by -0.51 MHz at tt,
+2.40 MHz at ss and -3.89 MHz at ff.

| corner | short runs | full runs | vctl (V) | start (ns) | refdel | B (MHz) | span, cycles 8 to 17 (ps) | drift (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 2 | 1 | 0.70271 | 10.3695 | (5, 108) | -0.005 | 0.376 | 0.59 |
| ss | 3 | 3 | 0.65959 | 11.1663 | (2, 72) | +0.008 | 0.193 | 0.34 |
| ff | 3 | 3 | 0.66706 | 10.4598 | (6, 26) | +0.079 | 0.331 | 0.45 |

At ss and ff the first run settled, and the two after it only moved refdel, with the tank's
figures repeated to 0.01 ps. At ss div16 had moved 278 ps against refd, so the code crossed
to coarse tap 2, where the table's coarse step left refd 6.9 ps off the flip once more. At ff
the flip read -11.89 ps on the first run, with refd 0.5 ps from div16, and -6.27 and -6.15 ps
on the two after it. The in-place flip has read two values about 6 ps apart before (ff
presets3 -12.01 and -6.27 ps, tt presets3 -17.17 and -10.02 ps), and each rerun costs a full run.

`make loop-place` then kept refdel within one fine code at every corner (tt (5, 109), ss
(2, 73), ff (6, 26), /work/runs/search/place_final), and the loop bench met every loop row on
these points (schematic, /work/runs/search/loop_tt, loop_ss and loop_ff).

| corner | lock_drift_ps | dj_pp_ps | gate_excursion_ps | detune (MHz) | span, cycles 8 to 13 (ps) | analog power (mW) |
|---|---|---|---|---|---|---|
| tt | 1.09 | 0.74 | 0.20 | +0.008 | 0.150 | 7.01 |
| ss | 0.36 | 1.19 | 0.21 | +0.033 | 0.184 | 6.22 |
| ff | 0.89 | 0.53 | 0.28 | +0.115 | 0.172 | 7.90 |

At tt the sign runs split the locked phase by 10.52 ps and vctl by 0.435 mV, the fast run
pumping up and the slow one down.
