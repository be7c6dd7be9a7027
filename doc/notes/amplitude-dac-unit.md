# amplitude: a DAC unit that followed its mirror's drain voltage

The tail DAC's unit is a PMOS mirror of a reference that XMn feeds from the floor. In the first
cut XMn was a plain copy of the floor diode (8 um by 2 um), and the unit at code 1 ran 4.34 uA at
tt and 4.98 uA at fh, over the 4.6 uA limit. Against the bias block's own floor (19.05 to
22.0 uA) the unit spread from 0.206 to 0.229 of the floor, and that ratio followed the drain
voltage of XMn, which sits at nref (0.58 to 0.83 V) while the floor diode sits at its own VGS
(0.35 to 0.45 V):

| corner | XMn drain minus floor diode | unit / floor |
|---|---|---|
| sc | -0.03 V | 0.196 |
| ss | 0.06 V | 0.202 |
| tt | 0.15 V | 0.209 |
| ff | 0.25 V | 0.218 |
| fh | 0.31 V | 0.217 |

These are operating points with XMn already behind a cascode whose gate was on vb, which moved
its drain but did not match it. The ratio moves by about 0.08 per volt, near 4 % per 0.1 V, the
drain-induced shift that doc/notes/cp-nmos-dibl.md found in the pump's sinks. Units of 4 um by
2 um in place of 4 um by 1 um took only 1 % off at ff, so the PMOS side was not the cause. The
string's sink, a 2 um wide device off the 8 um diode, spread from 0.195 to 0.240 of the floor,
which adds the narrow-width shift of the kit's NMOS.

## Fix

The floor now enters a self-biased cascode as in the pump. It crosses XRf (about 9 kohm) to
fb, the gate of the bottom devices, and the cascodes XMfc, XMnc and XMssc take their gates from
the floor pin. Every cascoded bottom then sits at the reference's own drain voltage (fx near
0.25 V), and every NMOS of the floor's mirrors is built of 2 um wide units. The floor pin moves
up to 0.53 to 0.64 V, which still leaves the bias block's output mirror 0.5 V at 1.14 V.

Operating points of the block with the bias block, schematic (/work/runs/amp/dev/op.sp):

| corner | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|
| unit before (uA) | 4.34 | 4.01 | 3.92 | 4.81 | 4.98 |
| unit after (uA) | 3.95 | 3.77 | 3.72 | 4.21 | 4.44 |
| unit / floor after | 0.199 | 0.198 | 0.195 | 0.201 | 0.202 |

What is left of the spread is the floor's own 19 to 22 uA.
