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
