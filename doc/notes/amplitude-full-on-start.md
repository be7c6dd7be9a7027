# amplitude: a tank started at full current outruns the clamp

This was found in the first recorded attempt at the five-corner loop, which is not in the tree (doc/notes/amplitude-five-corners.md).
The clamp compares the detector with its replica at about 0.21 V a side and opens XMad's source
through XMss. From the full-on rail (vint at 0 V) XMad gives about 200 uA at sc and well over
400 uA at fh, against the 63 uA that band 0 needs at fh. With that much tail current the tank
grows from the kick to over 0.5 V a side in 2 to 4 ns, faster than the detector's hold capacitor,
the clamp comparator and the tail mirror's own capacitance can follow. The start-ups in band 0
with vctl high from vint = 0 reached 0.51 V a side at sc and 0.65 V at fh, and ngspice stopped
with "Timestep too small" 6.8 and 5.9 ns after XMad was released (schematic, decks s_sc0f8,
s_fh0f8, s_sc0f9 and s_fh0f9 in /work/runs/amp/dev). A slower release of XMss (a weak pull-down
on its gate) broke the transient operating point at sc and was dropped (s_sc0f10).

No current limit can help here, because the need runs from 175 uA (band 7 at sc) down to the
85 uA at which band 0 reaches the stress limit at fh, while every current in the block spreads
2:1 over the corners the other way.

The integrator is therefore reset to the off rail while the bias is not running. idle, which is
high until the floor flows, turns on XMrst, which charges XCi to vdd in the 30 to 80 ns before
the floor starts, and it holds XMss open and vpk low. A start-up from the full-on rail then runs
like one from rest. The clamp still bounds slow excursions in operation (a band step, a supply
step), but a state with vint held near ground while the tank runs is not bounded by it within the
stress limit. That case is open.
