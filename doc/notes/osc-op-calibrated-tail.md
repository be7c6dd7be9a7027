# osc_op on the calibrated tail

With the integrator gone, osc_op no longer waits for a loop to settle. It holds the amplitude DAC
at fixed codes from model/amplitude_code.py and checks that the table and the reset code do what
calibration needs of them. The tank carries its real loads and the bias block, as in osc_tune's
deck, and the pump is cut to its varactor filter held at the vctl source. Every run is at a 25 ps
step.

| runs | what they give |
|---|---|
| bands 0, 3 and 7 at vmid, at the table's code and at one and two codes above, each 30 ns from the kick | the swing at the table's code, the step of one code, and the stress and saturation margins at two codes above, the highest code the climb's overshoot reaches |
| band 0 at vdd - 0.3 V, at the reset code + 2, 30 ns from the kick | the stress where the climb from reset can overshoot in the strongest state |
| band 7 at 0.3 V from rest at the reset code, 120 ns | swing_lo against a tank under 0.1 V a side, over windows of 1 ns |
| band 7 at 0.3 V from rest at band 7's code, 120 ns | that code's start-up time to the window's lower edge |

A start from rest has the bias already settled and a charge kick of about 1 mV a side in place
of the noise that ngspice's devices lack. The real noise floor is some 50 uV, so the real build-up
takes about three time constants longer than the bench's, a few ns at these codes.

## The climb in CI

A whole climb runs up to 2.5 us of the tank at the slow corners, about 10 CPU-minutes, so CI
bounds it instead. The code rises at most one step a dwell while swing_lo is high,
and a higher code only makes the tank build up faster, so the climb takes no longer than the
dwells from band 7's start code to band 7's code plus that code's own start-up from rest. ctrl
starts a band at the reset code scaled by the band's weight in rtl/ctrl_amp.sv, which the bench
reads, so band 7 starts at code 15. Where that lies above band 7's code (ff and fh) the bound is
the start-up alone. The row amp_climb holds that bound. `make amplitude-startups` runs the whole climb, with the deck's control
script stepping the code at each dwell's end as ctrl's calibrator does, and records it in
doc/runs/amplitude-startups.txt.

## Results

Schematic, code table and reset code 7 of model/amplitude_code.py.

| figure | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|
| swing at the table's code, least of bands 0, 3, 7 (V) | 0.1672 | 0.1694 | 0.1681 | 0.1677 | 0.1735 |
| the same, largest (V) | 0.1721 | 0.1718 | 0.1689 | 0.1736 | 0.1761 |
| one code, largest (mV) | 11.4 | 8.8 | 8.6 | 14.9 | 15.7 |
| stress two codes above the table's code (V) | 1.380 | 1.317 | 1.309 | 1.450 | 1.464 |
| stress at the reset code + 2, band 0, vdd - 0.3 V (V) | 1.345 | 1.220 | 1.225 | 1.464 | 1.492 |
| swing_lo low under 0.1 V a side (ns) | 0 | 0 | 0 | 0 | 0 |
| band 7 from rest at the reset code, settled swing (V) | 0.019 | 0.000 | 0.000 | 0.099 | 0.106 |
| band 7's own code from rest to 0.153 V (ns) | 10.7 | 13.1 | 8.1 | 8.8 | 14.2 |
| climb bound from ctrl's start, code 15 (us) | 0.91 | 2.41 | 2.31 | 0.009 | 0.014 |
| least margin, M1 / M2 (V) | 0.225 / 0.221 | 0.219 / 0.214 | 0.313 / 0.308 | 0.221 / 0.217 | 0.114 / 0.111 |
| least margin, M3 / M4 (V) | 0.092 / 0.113 | 0.013 / 0.038 | 0.101 / 0.127 | 0.153 / 0.170 | 0.069 / 0.086 |
| least margin, tail (V) | 0.119 | 0.036 | 0.028 | 0.193 | 0.215 |

Every row holds at all five corners. The climb keeps the least room, 0.19 us at ss
(doc/notes/amplitude-climb-time.md). The margins are all positive, but M3 at ss (13 mV) and the tail at ss and sc
(28 to 36 mV) sit under the 50 mV that the architecture asks of the core, at two codes above
the table's code.

The bench took 3.1 to 5.9 CPU-minutes a corner (bash's time of each signoff run on a machine
shared with other ngspice runs), 24 for the five, against 38 for the integrator's bench.

## Whole climbs

`make amplitude-startups`, schematic, from rest with the bias settled, reset code 7.

| state | start code | in the window (us) | climb ends (us) | end code | largest swing (V) | highest node (V) |
|---|---|---|---|---|---|---|
| ss, band 7, vctl 0.3 V | 15 | 1.70 | 2.6 | 40 | 0.215 | 1.346 |
| sc, band 7, vctl 0.3 V | 15 | 1.70 | 2.7 | 41 | 0.216 | 1.346 |
| fh, band 0, vctl vdd - 0.3 V | 7 | 0.009 | 0.5 | 5 | 0.221 | 1.468 |

Both weak climbs reach the window well inside the CI bound (2.41 and 2.31 us), and then go on up
to the lowest code with swing_mid high, one or two codes above band 7's code at vmid, since vctl
at 0.3 V weakens the tank. In the strongest state the tank overshoots to 0.221 V a side while it
builds up at the reset code, and the highest node stays at 1.468 V, under 1.5 V. swing_lo was
never low under 0.1 V a side in any of them.

## Runs

/work/runs/op/ci4_tt, ci4_ss, ci4_sc, ci4_ff and ci4_fh. The ci2_* runs are the same bench with
the climb bounded from the unscaled reset code. Whole climbs: /work/runs/op/startups4 (ss, sc) and
startups5 (fh). startups2 and startups3 read the flags only once, a fault of the climb script since
mended, and were stopped.
