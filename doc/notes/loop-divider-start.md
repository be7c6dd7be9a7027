# Divider count that changed from run to run

The loop bench aligns refd on the div16 edge that its lock-point run finds, and every later run
of the whole IP must then put div16 at the same place against the reference. In one pass of the
bench at tt (schematic, bench loop) the threshold run found div16 1250 ps, four tank periods,
ahead of where the lock-point run had put it, so the detector decided the same way on all 28
cycles and the bench failed.

Short runs of the two decks, cut at 3 ns, showed the cause. The tank, div_cml and div_tspc
gave the same edges to the picosecond in both, but div16 rose at 0.63 ns in one and not at all
in the first 3 ns of the other. The decks differ only in ctrl's static codes and in where the
reference starts, which is after 6 ns in both. At the operating point the clock of div_static
sits at 0, and its two Johnson flip-flops and the divide-by-2 that makes div32 are left in
whatever state the solver finds in their latches. Nothing in the circuit decides that state, so
a change of a code elsewhere in the deck was enough to move it.

In silicon the divider starts in any state, and ctrl's alignment finds div16 wherever it is.
The bench instead needs one state in every run, so its decks start each slave latch of
div_static at 0 by `.ic` on the kit flip-flop's nodes net5 and net2. The two decks then gave
div16's first edge at 1.572 ns in both. div_cml and div_tspc need no such help, because their
start is set by the circuit (the converter's load tips the slave latch of div_cml).
