# injgen: beta spread over the corners

With a 24 um switch and the pulse held at 91 to 102 ps, beta ran from 0.19 at ss to 0.37 at ff
(schematic, first injection bench), which put the injection bandwidth at ff at 14.9 MHz and
moved the crossing under the pulse by several ps. beta follows the switch's on-conductance, and
that of a minimum-length PMOS at Vgs = vdd moves about 1.9:1 from ss (105 C, 1.14 V) to ff
(-40 C, 1.26 V), mostly through mobility.

The pulse width now follows gate delay (injgen-pulse-width.md), about 1.4:1 from ff to ss,
which takes the spread of beta down to 1.6:1. The switch was then sized for the middle of
0.12 to 0.22. An 18 um switch gave 0.107 at ss and 0.171 at ff, a 21 um switch 0.120 and
0.193, and beta grows a little slower than the width because the larger gate load slows the
edges. We kept 23 um.

| corner | pulse width | beta | injection bandwidth | crossing shift in lock |
|---|---|---|---|---|
| ss | 37.9 ps | 0.137 | 4.68 MHz | 0.48 ps |
| tt | 31.7 ps | 0.170 | 5.93 MHz | 0.56 ps |
| ff | 26.1 ps | 0.207 | 7.39 MHz | 0.62 ps |

These come from the injection bench on the schematic (build/runs/injgen/r2_tt, r2_ss, r2_ff),
with the amplitude loop's integrator started at its presets and the faster gate driver of
injgen-gate-edges.md. With the old driver the same bench gave 0.126, 0.168 and 0.209
(build/runs/injgen/base_ss, base_tt, base_ff). The faster edges let the ss pulse reach 0 V
sooner, which moved ss to 14 % above 0.12 while ff stayed 6 % under 0.22. beta also moves with
the swing: with the integrator started at 0 V (about 0.43 V a side) a 22.5 um switch gave 0.120
at ss, against 0.125 near 0.17 V a side. Putting rppd in series with a wider switch would
flatten G further, but it adds capacitance and resistance to the tank's short, and the width
skew was enough. The crossings of the ranges were not run.
