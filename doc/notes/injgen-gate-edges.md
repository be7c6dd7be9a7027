# injgen: runt pulses on the switch gate at ss

A pulse of 25 to 40 ps needs gate edges well under its width. The first cut drove the switch
gate from a NAND whose inputs came from inv_16 cells behind slow stages, and its edges took 37 ps
(fall) and 75 ps (rise) at ss. Our first tries at a short pulse formed it at a small NAND and
buffered it up to the gate. That does not work: a FO4 stage takes about 75 ps at ss here, so any
stage with a fan-out of 3 or more eats a 30 ps pulse, and the gate stayed above 0.6 V.

The pulse is now formed only at the switch gate, by a NAND of two edges (start rising, window
falling) that each travel alone down their own skewed chain. Every stage is sized for the one
edge that matters, with a fan-out of about 4 or less, and the NAND's devices are large (36 um
in series, 44 um to end the pulse), with a 2 um PMOS on start that only holds the gate high.

| corner | gate fall, 10 to 90 % | gate rise, 10 to 90 % | start rise | window fall |
|---|---|---|---|---|
| ff | 13.5 ps | 17.0 ps | 16 ps | 16 ps |
| tt | 15.9 ps | 22.5 ps | 22 ps | 20 ps |
| ss | 23.2 ps | 32.6 ps | 28 ps | 26 ps |

The gate figures are the injection bench's (schematic, build/runs/injection/final_tt, final_ss
and final_ff) and the start and window edges come from the scratch pulse runs at 1 ps. At ss the
edges are still about twice the 10 ps we aimed for. A pulse whose start and window cross less
than about 33 ps apart at vdd/2 then stops short of 0 V, which is why the ss width stays near
38 ps, where the gate bottoms at 87 mV. Larger drivers gave little more, since the NAND's own
drains are by then most of the gate's load. The edges set how far the crossing moves under
the pulse, which the bench measures directly (injgen-shift-drift.md).
