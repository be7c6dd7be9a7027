# injgen: pulse width over the corners

The switch's conductance G spreads about 1.9:1 from ss to ff, and for a short centred on a
crossing beta goes as G sin(omega Tp). The pulse must therefore be wider where the switch is
weak and narrower where it is strong, and it must stay short, because the crossing under the
pulse moves about as beta Tp. We aim for about 36 ps at ss and 27 ps at ff.

The first cut held 91 to 102 ps. Gate delay alone spreads 1.87:1 from ff to ss (two FO4 stages
of inv_2, scratch run from the schematic), an rppd and cap_cmim RC 1.50:1, and an inv_1 loaded
with MIM about 2.5:1. A width made of plain gate delays (one extra inverter in the end path)
gave 29.6 ps at ff and 52.4 ps at ss, far too wide at ss.

The width is the end path's delay minus the start path's. The start path begins with an inv_1
loaded by about 3 fF of MIM (XCa), which slows down most at ss and so takes most off the width
there. The end path has an rppd and MIM RC and two more inverters. XCa and the length of XRd
were set by a few scratch runs (build/runs/injection/scratch, 1 ps step):

| corner | width at vdd/2 | bottom of the gate |
|---|---|---|
| ff | 26.1 ps | 13 mV |
| tt | 31.7 ps | 8 mV |
| ss | 37.9 ps | 45 mV |

These are the injection bench's figures from the schematic at its 6.25 ps step
(build/runs/injgen/r2_tt, r2_ss and r2_ff), with the 23 um switch. XRd is now 1.5 um long,
0.2 um shorter than before, because the gate driver's larger window stage (injgen-gate-edges.md)
delays the window. Each 0.1 um on a side of XCa takes about 1.7 ps off the ss width and 0.7 ps
off the ff width. Narrower pulses at ss did not reach 0 V (see injgen-gate-edges.md), so ss sits
near the upper end of 25 to 40 ps. The crossings of the ranges were not run.
