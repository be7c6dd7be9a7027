# injgen: switch gate edges at ss

The jitter budget assumes that the switch gate falls and rises in about 10 ps (10 to 90 %) at
ss. The driver misses that by a factor of two. The edges are now 21.7 ps falling and 24.4 ps
rising at ss, against 23.2 and 32.6 ps before the changes below, and we no longer expect a CMOS
driver in this process to reach 10 ps at ss.

## Driver

The pulse is formed only at the switch gate, by a NAND of two edges (start rising, window
falling) that each travel alone down their own skewed chain. Every stage is sized for the one
edge that matters, with a fan-out of about 4 or less. In the NAND, XMn1 (on start) sits next
to the gate and XMn2 (on window) next to vss, so mid is already at 0 V when start rises and the
fall sees only the gate node. At the end of the pulse XMp2 pulls the gate up, and XMp3 pulls
mid up at the same time. Without XMp3 the gate had to charge mid through XMn1, which is still
on, until mid reached about vdd - Vt. XMp2 is 56 um and the wb stage 28 um, a fan-out of about
2 into the window driver.

| corner | gate fall, 10 to 90 % | gate rise, 10 to 90 % | width at vdd/2 | bottom of the gate | injgen power |
|---|---|---|---|---|---|
| ss | 21.7 ps | 24.4 ps | 37.9 ps | 45 mV | 0.219 mW |
| tt | 16.3 ps | 18.5 ps | 31.7 ps | 8 mV | 0.256 mW |
| ff | 14.2 ps | 13.8 ps | 26.1 ps | 13 mV | 0.297 mW |

These come from the injection bench on the schematic at its 6.25 ps step (build/runs/injgen/r2_ss,
r2_tt, r2_ff). The pulse deck alone at a 1 ps step (scratch) gives edges 1 to 2 ps shorter.
At ff the block takes 0.297 mW, just inside its 0.3 mW, so any further speed must come from
somewhere other than wider devices.

## Why 10 ps is out of reach

The speed of this process at ss (1.14 V, 105 C) sets the limit. In scratch runs on the
schematic (build/runs/injgen/scratch, 0.2 ps step) a chain of inverters at a fan-out of 2 has
edges of 55 to 60 ps at ss, and at a fan-out of 4 about 100 ps. A 36 um and 44 um inverter with
nothing on its output and an ideal 1 ps input step falls in 5.6 ps, and in 9.3 ps with the
23 um switch on it. The NAND is slower than an inverter because of its series pair and its own
drains. With the old sizes and ideal 1 ps steps on start and window it gave 18.2 ps falling and
24.7 ps rising with the switch, and 12.6 and 19.3 ps without it, so the NAND's own capacitance
is two thirds to three quarters of the gate's load. Scaling the NAND up therefore helps little unless its
drivers grow with it, and every stage before them as well. The block is then close to its
0.3 mW budget at ff.

## What was tried

Each attempt was run first as the pulse alone at a 1 ps step (scratch deck, schematic, ss unless
noted). The old driver gave 21.1 ps falling and 30.0 ps rising there, with a 37.9 ps pulse.

1. Swapping the series pair, so that XMn1 takes window and sits next to the gate. With ideal
   1 ps inputs the rise fell from 24.7 to 17.4 ps, since mid no longer loads it. In the block the fall
   must then discharge mid from about vdd - Vt first, which delays the gate by several ps. The ss
   pulse stopped short of 0 V: 14.0 ps wide with its bottom at 0.48 V (XRd 1.7 um), 24.1 ps and
   0.32 V (2.4 um), 31.9 ps and 0.18 V (3.1 um). Not kept.
2. A larger NAND (54 um in series, XMp2 88 um) with the start and window drivers 1.5 and 1.75
   times wider, and the stages before them too. This gave 19.3 ps falling and 23.2 ps rising
   with a 38.2 ps pulse, but took 0.275 mW at ss against 0.183 mW. ff was not run. At the ss to
   ff ratio of the other versions it would take about 0.37 mW. Not kept.
3. XMp3 on mid (22 um). Alone it gave 20.2 ps and 25.7 ps at ss, 14.7 and 18.5 ps at tt, and
   12.0 and 13.6 ps at ff, with widths of 38.1, 32.2 and 26.7 ps. With XMp2 at 56 um, the window
   driver 1.2 times wider and XRd 1.5 um long, the injection bench gave 22.5 ps and 25.8 ps at ss
   (build/runs/injgen/r1_ss). Widening the wb stage 1.4 times (28 um) gave the figures in the
   table above. Kept.

With 24 ps input edges and ideal timing, a NAND of 54 um with XMp2 at 66 um and XMp3 at 22 um
reached 17.1 and 18.7 ps, so even a driver of 1.5 times the power would stay near 17 ps at ss.
We did not try a bootstrapped or capacitively coupled gate.

## What the edges do to the tank

Faster edges let the gate reach 0 V sooner, so the switch conducts for more of the same width
at vdd/2. beta rose from 0.126 to 0.137 at ss and from 0.168 to 0.170 at tt, and fell from
0.209 to 0.207 at ff, where the pulse is 1 ps narrower. The crossing shift under the pulse is
0.48, 0.56 and 0.62 ps at ss, tt and ff, against 0.47, 0.63 and 0.68 ps before. The swing dip
rose from 0.16 to 0.29 % at ss, 0.20 to 0.23 % at tt and 0.23 to 0.32 % at ff, which is at
most 1.3 mV of a differential peak of 0.25 to 0.42 V. The tank's figures are listed in
injgen-beta-spread.md and injgen-shift-drift.md. The fall at tt and ff is 0.4 and 0.7 ps slower
than before, because the wider XMp2 adds drain capacitance to the gate. The figures before the
change are from the same bench on the old schematic (build/runs/injgen/base_ss, base_tt,
base_ff).
