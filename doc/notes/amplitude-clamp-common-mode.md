# amplitude: clamp tripping on its common mode at fh

This was found in the second recorded attempt at the five-corner loop, which is not in the tree (doc/notes/amplitude-five-corners.md).
The clamp comparator was a pair with a 2:1 PMOS mirror whose output node (kl) drove the NOR
gate directly. Its low level is not ground but the pair's common source, one VGS below vpk. At
fh vpk sits near 0.87 V and the VGS at 105 C on ff devices is only about 0.26 V, so kl stood at
about 0.6 V with the pair balanced, which is already the gate's threshold at 1.26 V. The clamp
then tripped about 38 mV below its tap, at 0.15 V a side instead of about 0.21 V. With the
2:1 mirror the other corners tripped 22 to 35 mV above the tap instead.

| corner | trip against vrcl, before | after |
|---|---|---|
| tt | +25 mV | +0.7 mV |
| ss | +35 mV | +1.1 mV |
| sc | +22 mV | +2.0 mV |
| fh | -38 mV | +0.0 mV |

These are DC sweeps of the comparator's vpk input with a 20 uA floor (schematic, decks kdc_* in
/work/runs/amp2). A staircase of swings at fh on the old block (deck det_fh_20) raised stop at
0.15 V a side, where the tank at fh still needs XMad's current, so every crossing of 0.15 V cut the
tail to the floor and the tank died. This is the relaxation seen in osc_op at fh in both
start-ups (/work/runs/amp/op3/fh).

In that attempt the clamp was built like the window comparators: a pair with a 1:1 mirror and a
common-source PMOS stage (XMkc) against a sink of twice the pair's half current (XMks), so kl
swings from ground to vdd whatever the pair's common mode.
