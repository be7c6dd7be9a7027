# Tank bias: from a compensated current to a plain floor

The tail was first sized for a constant-gm reference that rises with temperature as about
100 uA x (T/300 K)^1.5. The bias block gave an almost flat i_osc instead (98 uA at ff, 102 uA
at tt and 108 uA at ss), because rppd is low at ff and high at ss and the current goes as about
1/R^2. osc_tune at ff then put the tank's peak at 1.53 V in the highest band, over the
device_stress row.

The next cut took a PMOS current, largest at ff and cold, away from a copy of the core current
and mirrored the rest 16 times into the tail. It met the stress row at tt, ss and ff (1.435,
1.358 and 1.476 V), but a difference of two currents only tracks temperature where process
moves with it. Over the crossings it ran from 35.5 to 174 uA, and with fast devices, wcs
passives, -40 C, 1.26 V and coil_q 10 bands 3 to 7 did not start. Its mismatch was also 2.5
times that of a plain mirror (9.7 % sigma at ff).

No fixed current fits. A plain mirror still spreads about 2:1 over the crossings, the coil's Q
1.2:1 and the bands 1.2 to 1.5:1, while the window between 0.1 V a side and the stress limit is
only 2.4:1. We therefore removed the subtraction. i_osc is now a plain 20 uA mirror (two units
of the bias block's 10 uA) that feeds the block amplitude, which mirrors 40 uA of it into the
tail as a floor and adds what its loop needs (doc/notes/amplitude-loop.md).

Tail reference currents that the tank needs, from scratch runs of the osc_op deck with an ideal
current into osc_core's tail (schematic, 10 ps step, code 0 and 7 at vctl 0.6 V):

| corner | code 0, A = 0.17 V | code 7, A = 0.17 V | code 7 starts at |
|---|---|---|---|
| tt | about 75 uA | about 120 uA | 40 to 70 uA |
| ss | about 105 uA | about 175 uA | 80 to 120 uA |
| ff | about 63 uA | about 75 uA | under 50 uA |

So the floor (40 uA) stays below the strongest tank's need, and the loop supplies up to about
110 uA more at ss.
