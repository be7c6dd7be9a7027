# Loss of lock on a 20 MHz offset

The cocotb case lol_offset_20mhz locks ctrl around the loop plant at tt, detunes the tank by
20 MHz and expects the loss-of-lock flag within 1000 reference cycles (5 us). With amplitude
calibration in the sequence, the time to lock depends on the plant's swing tables, and so does
the case. With one set of amplitude tables the flag came 1318 cycles after the offset and the
case failed, and with the next set it came after 436 cycles. Before calibration it came after
about 900.

## Cause

A 20 MHz offset is beyond what injection can hold, so the phase slips, and the div32 count
less the clk_ctl count moves by one count every 650 to 700 reference cycles. That is about
0.3 counts per us, half of the 0.625 that 20 MHz would give on a free tank, because injection
holds the phase for part of each slip. LOCKED raises loss of lock when that difference has
moved by 2 from the base taken in FTL, and the gated decisions never repeat 12 times in a row
while the phase slips.

We printed the difference every 100 cycles after the offset. Before calibration the first count
came after 200 cycles and the second after 900. In the failing run the first came after 700 and
the second after 1300. Where the counter sits within a count when the offset arrives decides how
much of the first count is left, so the rule takes anywhere from a few hundred to about 1400
cycles at this offset. The limit of 1000 cycles lies inside that range, and whether the case
passes depends on the counter's phase at the offset, not on margin.

## Fix

None yet. A faster rule cannot come from the count at this offset, since one count lies within
the Gray crossing's own uncertainty. The choice is between a limit for the case argued from the
count rule (1400 cycles) and a faster loss-of-lock rule, for example one on the alignment's
balance while the phase slips. Until then the case can fail again whenever the lock time before
it changes.

It failed again when the plant took the pump's faster precharge (pre_settle 194 ns at tt
instead of 384 ns). ctrl then locks 0.48 us earlier, 9.81 us after release, and the flag came
1002 cycles after the offset, two beyond the limit. With an intermediate pump (206 ns) the lock
time was the same, the refdel code one step apart, and the flag came after 1636 cycles, beyond
the 1400 argued above. Both figures are from the case alone with its limit raised to 3000
cycles, in a scratch copy outside the tree.

## Runs

Bench logic (model plant), case lol_offset_20mhz alone, with the count difference printed every
100 cycles, on this tree with two sets of amplitude tables and on the tree before calibration. The whole
logic bench with the faster precharge is /work/runs/cp/logic_all (37 of 38 cases pass), and the
raised limit /work/runs/cp/scratch_lol3000.
