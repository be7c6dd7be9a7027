# osc_op: run time

osc_op took 16 to 20 CPU-minutes a corner against a budget of 6. Almost all of it was the
start-up run, 1 us at a 15 ps step, and the whole tank costs about 0.6 to 0.8 s of CPU per ns
of simulated time whatever the step, because ngspice spends 90 % of its time loading the PSP
models of about 300 transistors (ngspice's rusage on a 20 ns run at ss).

Three changes bring it under the budget without dropping a figure.

- The integrator now settles in about 0.2 us instead of 1 us (doc/notes/amplitude-ss-start.md),
  so the start-up run is 0.6 us long. swing_ok holds from 0.45 us at the slowest corner, and the
  settled figures are means over the last 100 ns.
- The pump is left out of osc_op's decks. In BIAS the pump's precharge holds vctl at vmid and no
  current flows through its switches, so the bench keeps only its varactor filter (2.1 kohm and
  2 pF) held through 10 kohm. A 20 ns run at ss took 7.1 s of CPU without the pump and 10.4 s
  with it.
- Every run uses a 25 ps step (12.5 points a cycle at 3.2 GHz) instead of 15 ps. ngspice still
  places its points by truncation error, about 21 ps apart on average. The same 20 ns run at ss
  gave a mean swing of 0.1499 V at 30 ps against 0.1511 V at 15 ps and a peak of outp 2 mV
  higher, so the step moves swing and stress by less than 1 %.

The band runs are 14 ns each instead of 20, read over their last 4 ns. Each starts from its own
preset (doc/notes/amplitude-band-preset.md), so only the tank's growth from the 5 mV kick,
about 8 ns, has to pass first.

The dev runs quoted are in build/runs/amplitude/dev (b15, b30 and b30n, schematic, ss).
