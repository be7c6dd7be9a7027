# cp bench split by time step

The cp bench used to run four time steps in one bench: 5 ps for the tank decks, 50 ps for the
pump trains, 0.5 ns for the precharge and 20 ns for the flag ramp. Every run of a bench must
use one time step, so the bench is now three benches, each with a single step.

| bench | file | step | decks | figures |
|---|---|---|---|---|
| cp | benches/cp.py | 5 ps | fine and track trains at vmid, local gain, kicks | steps in mV and MHz, balance at vmid, gain, kicks, prop_step_mv, cp_power_mw |
| cp_ends | benches/cp_ends.py | 50 ps | fine trains at 0.35 V and vdd - 0.35 V | balance at both ends, leak_mv_per_us |
| cp_window | benches/cp_window.py | 20 ns | precharge from 0.3 V, vctl ramp | vmid_v, pre_settle_ns, flag trip points |

The fine and track steps at vmid must stay beside the tank runs, because the rows in MHz are
the step times the local gain, and the gain needs the tank at 5 ps. The rows cp_balance_low
and cp_balance_high move to cp_ends. Every other cp row keeps its figure name.

## Why the pump trains are shorter

At 5 ps the old fine deck (165 ns, six pulses a train) took 54 s of CPU at tt against 6.9 s at
50 ps, and the four pump decks would have added about 200 s a corner. The trains at vmid are
therefore short. The fine deck has a 10 ns quiet window for the leak from 10 ns, an up train of
three pulses at 20 ns and a dn train of three pulses at 45 ns (70 ns in all). The track deck has
its up train at 5 ns and its dn train at 30 ns, and it uses the fine deck's leak (55 ns in all).
cp_ends runs the same fine deck at 50 ps, so the balance is measured the same way at all three
levels.

The steps of a train shrink over its first pulses while the filter between vloop and vctl
shares the charge. At 0.35 V and tt the up steps of a six-pulse train were 0.317, 0.273, 0.257,
0.253, 0.251 and 0.251 mV. The first pulse is still left out, and the mean of pulses 2 and 3
lies 2 to 3 % above the old mean of pulses 2 to 6. The trains must stay two periods apart. A dn
train that started at once after the up train carried the rest of the sharing, and the balance
at 0.35 V came out at -0.1 % instead of +3.5 % (a scratch run at tt with four-pulse trains).

The precharge settling time is now interpolated to the band entry, and vmid is read as the
mean over the last 100 ns. vmid rings by about 0.3 mV peak to peak at half the sample rate in
the 0.5 ns deck, and its value at the last sample had set the band.

## Moves with the step

We ran the new pump decks at vmid once more at 50 ps (build/runs/cp/stepcheck_*), to
separate the step from the shorter trains. Going from 50 ps to 5 ps moves them as follows.

| corner | fine up (mV) | fine dn (mV) | balance at vmid (%) | track up (mV) | track dn (mV) | prop_step_mv |
|---|---|---|---|---|---|---|
| tt | 0.2619 to 0.2629 | 0.2628 to 0.2646 | -0.37 to -0.66 | 3.879 to 3.906 | 3.904 to 3.920 | 14.42 to 14.43 |
| ss | 0.2670 to 0.2639 | 0.2655 to 0.2646 | +0.54 to -0.26 | 3.928 to 3.909 | 3.972 to 3.997 | 16.94 to 16.92 |
| ff | 0.2713 to 0.2695 | 0.2712 to 0.2723 | +0.04 to -1.06 | 3.988 to 3.975 | 3.992 to 3.975 | 12.42 to 12.42 |

The steps move by at most 1.1 %, and the balance at vmid moves by 0.3 to 1.1 points, towards a
larger dn step at every corner. cp_power_mw moves by at most 0.3 % and the leak at vmid by at most 3 %.

With the old trains at tt, the fine deck at 5 ps gave 0.2569 and 0.2579 mV against 0.2559 and
0.2561 mV at 50 ps, a balance of -0.39 % against -0.09 % (scratch runs of the bench's deck).

The precharge at 20 ns and 0.5 ns differs by 0.4 ns of settling time at tt when both are
read with the interpolated band entry and the same target (536.0 and 536.4 ns). The bench's
figure at tt moves from 536.9 to 533.6 ns, because the target is now the mean of vmid, 0.08 mV
lower than its last sample. The ramp keeps
its 20 ns step, and the tank decks keep 5 ps, so the trip points, the gain and the kicks are
unchanged to the last printed digit.

## Results

Schematic runs with signoff sim at each corner (build/runs/cp/r2_cp_*, r2_cp_ends_* and
r2_cp_window_*), against the single cp bench before the split (build/runs/cp/base_*).

| corner | fine up / dn (mV) | fine step (MHz) | track up / dn (mV) | track step (MHz) | balance vmid, 0.35 V, vdd - 0.35 V (%) | kick_loop_mv | pre_settle_ns | vmid_v |
|---|---|---|---|---|---|---|---|---|
| tt, before | 0.256 / 0.256 | 0.108 | 3.81 / 3.84 | 1.62 | -0.09, 3.75, 0.26 | 0.174 | 536.9 | 0.6001 |
| tt | 0.263 / 0.265 | 0.112 | 3.91 / 3.92 | 1.66 | -0.66, 3.29, 0.19 | 0.174 | 533.6 | 0.6000 |
| ss, before | 0.261 / 0.258 | 0.121 | 3.83 / 3.87 | 1.80 | 0.91, 2.92, -5.28 | 0.087 | 793.2 | 0.5700 |
| ss | 0.264 / 0.265 | 0.123 | 3.91 / 4.00 | 1.86 | -0.26, 2.18, -5.22 | 0.087 | 793.2 | 0.5700 |
| ff, before | 0.266 / 0.266 | 0.105 | 3.94 / 3.95 | 1.55 | 0.23, 1.50, -3.96 | 0.153 | 394.2 | 0.6299 |
| ff | 0.269 / 0.272 | 0.107 | 3.98 / 3.97 | 1.56 | -1.06, 1.24, -3.95 | 0.153 | 394.9 | 0.6300 |

Every cp row is met at every corner. The gain (423, 464 and 393 MHz/V), the tank swing, the
kicks, the in-pulse peaks and the twelve trip points are the same as before to every printed
digit. prop_step_mv fell by 2 to 3 % and cp_power_mw by 0.7 to 1.6 %, with the shorter trains.
leak_mv_per_us now comes from cp_ends (0.38, 0.32 and 1.45 mV/us), and cp prints the smaller
leak at vmid (0.06, 0.16 and 0.19 mV/us).

## CPU

User and system CPU of signoff sim, one corner at a time, with -j 1. The machine was shared
with other runs, and the same deck took up to 40 % more CPU at one time than at another, so the
old bench and the three new ones were run back to back at each corner, twice.

| run | corner | before | cp | cp_ends | cp_window | after | change |
|---|---|---|---|---|---|---|---|
| 1 | tt | 115.1 s | 93.6 s | 6.4 s | 4.5 s | 104.5 s | -9 % |
| 1 | ss | 92.2 s | 101.7 s | 7.1 s | 5.6 s | 114.5 s | +24 % |
| 1 | ff | 111.4 s | 100.8 s | 7.0 s | 5.2 s | 113.0 s | +1 % |
| 2 | tt | 88.5 s | 81.5 s | 6.4 s | 4.7 s | 92.6 s | +5 % |
| 2 | ss | 80.6 s | 81.4 s | 9.6 s | 6.1 s | 97.1 s | +20 % |
| 2 | ff | 84.9 s | 82.1 s | 6.5 s | 4.6 s | 93.2 s | +10 % |

Over the three corners the split costs 4 % more CPU in the first pair (318.6 s against
332.0 s) and 11 % more in the second (254.0 s against 282.9 s). The pump decks at 5 ps take
about 30 s of the cp bench at tt, and the tank decks about 50 s. Before the split, on a quiet
machine, the cp bench took 96.4, 113.9 and 116.2 s at tt, ss and ff (build/runs/cp/base_*).
The paired runs are build/runs/cp/r1_* and r2_*, the old bench from a copy of its file
(build/runs/cp/cp_old.py).
