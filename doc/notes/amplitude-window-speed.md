# amplitude: slow window comparators at sc

This was found in the second recorded attempt at the five-corner loop, which is not in the tree (doc/notes/amplitude-five-corners.md).
At sc both start-ups of osc_op settled with vpk between 0.609 and 0.613 V, inside the window
taps (vrlo 0.602 V, vrhi 0.620 V), and swing_ok still stayed low to the end of the run
(/work/runs/amp/op3/sc). The comparators' static trip points are within 1.2 mV of their taps at
tt, ss, sc and fh (DC sweeps, decks wdc_* in /work/runs/amp2), so the fault was their speed.

While vpk is below vrlo, the pair pulls lout down to its common source near 0.3 V. When vpk
steps 12 mV above vrlo, the pair's imbalance in weak inversion at -40 C is only about 0.3 uA, and
it has to slew lout by about 0.25 V into the 2 um by 4 um gates of the common-source stage.
lout rose at 2 mV/ns, and low fell about 150 ns after the step (deck wtr_sc). In a start-up the
swing creeps up to its settled value, so swing_ok did not rise within 0.35 us.

In that attempt the window comparators ran at 5 uA (tails and output sinks 2 um by 2 um) with loads and
common-source stages 1 um long. The same 12 mV step trips low within 25 ns at sc, and the static
trip points are still within 1 mV of the taps at all four corners (decks wtr_sc and wdc_* on
amp_win2_kx.spice).
