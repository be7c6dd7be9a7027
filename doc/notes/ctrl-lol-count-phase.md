# Loss of lock on a 20 MHz offset

The cocotb case lol_offset_20mhz locks ctrl around the loop plant at tt, detunes the tank by
20 MHz and expects the loss-of-lock flag within 1000 reference cycles (5 us). LOCKED used to
flag loss of lock from the count rule alone at this offset, and the case passed or failed with
the lock that came before it. With one set of amplitude tables the flag came after 1318 cycles,
with the next after 436, and after the pump's faster precharge (pre_settle 194 ns at tt) after
1002 cycles, two beyond the limit.

## Cause

A 20 MHz offset is beyond what injection can hold (about 13 MHz at tt, where beta times half a
lock point spacing equals D), so the phase slips from one lock point to the next. The count
rule waits until the div32 count less the clk_ctl count has moved by 2 from its base taken in
FTL. Once the slip runs, the difference moves by one count about every 370 reference cycles,
and the Gray crossing leaves one count of doubt. How much of the first count is left when the
offset arrives depends on where div32 sits against clk_ctl, so the rule took anywhere from 270
to 1330 cycles over the runs below. A re-taken base cannot help, since the doubt of one count
stays and the rule still needs two.

The gated decisions did not catch the slip either. A gate comes every 16 reference cycles at
K = 8, and the decision follows the slipping phase, so its runs reached at most 8 against the
12 of LOCK[7:4]. In a locked loop the same runs reach 4.

The ordinary decisions show the slip clearly. After the offset they come in runs of 84 to 94
reference cycles of one value.
A window of 16 counted pairs spans 64 reference cycles at K = 8, so it holds at most one change
and is never balanced. In the lock before the offset every window was balanced.

## Fix

LOCKED now also flags loss of lock after four windows in a row that are not balanced (by the
same test as for lock, 8 to 24 ones and at least two changes). The window count restarts on
entry to LOCKED, so the rule needs at least 128 reference cycles at any K and cannot trip
within the 20 to 37 cycles of a transistor loop run. The other rules stay as they were.

| offset | rule that flags | reference cycles |
|---|---|---|
| 10 to 14 MHz | gated run | 160 to 192 |
| 16 to 26 MHz | balance | 244 |
| 28 and 30 MHz | balance (+), count (-) | 168 to 244 |
| 32 to 50 MHz | count | 138 to 538 |

These are from one lock (seed 61, tt) with the offset at 2 MHz steps of either sign. The
balance rule stops working once the runs fall to about 50 reference cycles, from about 30 MHz
on, where a window can hold two changes. The count rule is fast enough there.

At 20 MHz the flag came after 220 to 308 reference cycles over every run below, against 270 to
1330 for the count rule on the same runs.

| sweep | runs | balance rule | count rule |
|---|---|---|---|
| div32 delay 0 to 9.4 ns in 0.625 ns steps, +20 MHz | 16 | 244 to 308 | 402 to 1040 |
| seeds 61 to 66, 0 to 750 cycles before the offset, +-20 MHz | 72 | 220 to 308 | 270 to 1028 |
| tt, ss and ff, K of 8, 16 and 32, +-20 MHz | 72 | 144 to 308 | 268 to 1332 |

In every case of the logic bench no locked loop saw more than one unbalanced window in a row
(fref_sweep_ff and offset_sweep once each), so the rule has three windows of margin there.

Two cases were added. lol_offset_phases repeats the offset at eight phases of div32 over one
count, both signs and K of 8 and 32 (slowest flag 308 cycles). lol_offset_ff takes ff, where
the count rule was slowest (1232 cycles). With the old rules lol_offset_ff gives no flag within
1000 cycles and lol_offset_phases passes at 966, and with the balance rule they flag after 244
and at most 308.

Once the amplitude tables were measured again on the repaired loads, lol_offset_ff on the old
rules flagged within 1000 cycles after all, because the count's phase at the offset had moved,
so it no longer told the two rule sets apart. lol_offset_waits_ff therefore locks at ff and lets
the offset arrive 0 to 700 cycles after the settled lock in steps of 100. The balance rule flags
after 248 to 308 cycles and the count rule alone after 690 to 726, so the case asks for at most
400, four windows and two more for the slip to set in. It is the case that the planted fault
tests/faults/fault_logic_lol_balance.patch fails (bench logic with --cases lol_offset_waits_ff,
on this tree in /work/runs/coord/lolwaits and on a copy with the patch applied).

## Runs

Every figure is from the loop plant (model/loop.py), not from transistors. The whole logic
bench is /work/runs/lol/base_all before the change (37 of 38 cases, lol_offset_20mhz failing)
and /work/runs/lol/final_all after it (40 of 40, the reset test included). The sweeps are
/work/runs/lol/phase_delay, /work/runs/lol/phase_seeds, /work/runs/lol/corners_gate and
/work/runs/lol/detune_sweep, the locked-loop margin /work/runs/lol/margin_all, the slip rate
of the count /work/runs/lol/slip_rate, and the new cases on the old rules
/work/runs/lol/case_ff_old and /work/runs/lol/case_phases2_old.
