# amplitude: vint overshooting while the tank builds up

This was found in the first recorded attempt at the five-corner loop, which is not in the tree (doc/notes/amplitude-five-corners.md).
A faster integrator (30 uA in the pair instead of 7.5 uA) brings vint from the off rail to the
point where the tank starts within about 60 ns at sc. The tank then takes another 20 to 40 ns to
build up from the kick, and in that time the integrator keeps adding current. Band 7 at sc from
rest overshot to 0.25 V a side at 180 ns, undershot to 0.11 V at 240 ns and was still ringing at
the end of the run (schematic, deck s_sc7r11 in /work/runs/amp/dev).

An extra pull-down on vint while the window's low flag was set (a start boost) made it worse: the
boost and the clamp took turns, and the tank ran in bursts between dead and 0.46 V a side at both
sc and fh (decks s_sc7r3, s_fh7r3).

The integrating capacitor now returns to vdd through 20 kohm (XRz). Every change of the
integrator's output current moves vint at once by the current times 20 kohm, which adds a zero to
the loop and takes back most of the overshoot. The same start-up peaked at 0.199 V a side at
140 ns and held 0.16 V from 200 ns on (deck s_sc7r12).
