# amplitude: integrator output stage and capacitor return

This was found in the first recorded attempt at the five-corner loop, which is not in the tree (doc/notes/amplitude-five-corners.md).
The earlier integrator took its output from the drain of the pair's own device (XMib), which
leaves saturation below a vint of about 0.35 V at ss (doc/notes/amplitude-loop.md). The
integrator is now a symmetrical transconductor. Both halves of the pair are mirrored to vint, one
through an NMOS mirror, so vint can go from about 0.1 V to vdd - 0.2 V at every corner.

Two faults came up on the way, both at sc (schematic, decks in /work/runs/amp/dev):

- With PMOS loads of 2 um by 4 um the loads could not carry the pair's current at -40 C. ib sat
  at 0.22 V, the pair's device went into triode and vint slewed at 3 V/us instead of about
  8 V/us (deck s_sc7r4). The loads and mirrors are now 8 um by 4 um.
- With XCi returned to nref as before, the clamp's pull-up on vint dragged nref up through XCi
  while the bias was starting, which turned the floor mirror off and kept the tank's supply at
  0.02 mA until 90 ns (deck s_sc7r). XCi now returns to vdd.

A third fault came up at ss in osc_op (/work/runs/amp/op3/ss): band 7 from the off rail never
started within 0.35 us. vint fell at about 1.4 V/us instead of about 20 V/us. With no swing vpk
sits at 0.633 V and vrep at 0.699 V, so the pair's common source is at 0.21 V, while the 8 um by
4 um PMOS loads need about 0.83 V of VGS at 1.14 V and 105 C. That left XMia 0.11 V and XMib
0.08 V from drain to source. Both were in triode, and the output current was about 1.5 uA for a
66 mV input (deck int_ss in /work/runs/amp2, the block with no tank and the tail held at 0.35 V).
With loads and mirrors of 24 um by 4 um the same deck takes vint from vdd to 0.2 V in about 150 ns
instead of reaching 0.41 V at 300 ns, and in osc_op at ss band 7 started at 170 ns
(/work/runs/amp2/op/ss). The faster integrator, however, made both start-ups at sc overshoot to
0.43 V a side and hit the clamp (/work/runs/amp2/op/sc), as in
doc/notes/amplitude-start-overshoot.md, so the loads are back at 8 um by 4 um and the start at ss
is still open.
