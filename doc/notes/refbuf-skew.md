# refbuf: refb ahead of ref

The first cut took refb from the squared input through an always-on pass gate and one inverter,
against two inverters for ref. refb led ref by 18 ps on its falling edge and 33 ps on its rising
edge at tt (refbuf bench, schematic), because the 0.7u pass gate and a lightly loaded inverter were
much faster than the r1 inverter and the ref driver with its loads. We narrowed the pass gate to
0.35u, cut the refb PMOS to 0.7u and widened the r1 inverter to 1u/2u, which brought the skew to
under 4 ps at tt. The pass gate is the knob for the falling edge of refb and the refb PMOS for its
rising edge.
