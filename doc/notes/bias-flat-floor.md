# bias: a floor current that holds over the corners

The tank's floor (i_osc) used to be two units of the constant-gm mirror. Like every current of
the beta multiplier it rises with temperature and with fast silicon, so it ran 14.8 uA at sc and
29.5 uA at fh against the 15 to 25 uA of bias_floor. The other outputs (i_cml, i_cp, i_buf) kept
that constant-gm behaviour here, because the CML, pump and buffer blocks were sized on it. Only
i_osc was changed, and the core, the start-up and every other mirror are as they were. i_cml
and i_buf have since moved to a reference that holds I x R (bias-cml-ixr.md).

i_osc is now the sum of two 10 uA halves:

- one unit of the constant-gm mirror (XM11), which rises with temperature,
- a VGS/R current (XM15 to XM19), which falls with it.

XM15 feeds 10 uA of the core current into a wide NMOS (XM16, 32u/2u) deep in weak inversion.
The follower XM17 holds XM16's gate at its own VGS, about 0.2 V, across the rppd resistor XR4
(about 20 kohm), and XM18 and XM19 mirror the resistor current into i_osc. That VGS falls by
about 0.5 mV/K, and rppd has a temperature coefficient of only 170 ppm/K, so this half falls by
about a third from -40 C to 105 C while the constant-gm half rises by about half. The split
between the halves (XR4's length) was set from DC sweeps over process, temperature and supply so
that the sum is flat. A 0.6 pF capacitor on the loop's high-impedance node (XC1) damps the
XM16 and XM17 loop. Without it, a 1 uA step into that node overshot by 78 to 104 %. With it the
overshoot is at most 5 % at tt, sc, ff and fh. The power-down switches XM20 and XM21 hold the
loop and its mirror off while en is low.

All figures in this note come from the schematic. The five corners and the two crossings
(fast and cold at 1.14 V, slow and hot at 1.26 V) were run with the bench bias through signoff.

## Attempts

| attempt | tt | ss | sc | ff | fh | ff at 1.14 V | ss at 1.26 V | sigma |
|---|---|---|---|---|---|---|---|---|
| before | 20.48 | 21.96 | 14.83 | 19.67 | 29.49 | 19.01 | 22.74 | 2.09 to 2.92 % |
| 1: XM16 8u/2u, XR4 0.5u/80u | 17.96 | 18.18 | 15.43 | 18.14 | 22.40 | 17.70 | 18.68 | 1.67 to 1.87 % |
| 2: XM16 32u/2u, XR4 1u/80u | 19.87 | 19.05 | 19.05 | 20.97 | 22.00 | 20.49 | 19.58 | 1.62 to 1.79 % |
| 3: as 2, with XC1, XM20 and XM21 | 19.87 | 19.05 | 19.05 | 20.97 | 21.99 | 20.49 | 19.58 | 1.78 to 1.96 % |

Values are i_osc in uA. Sigma is the bench's i_osc_sigma_pct over 20 mismatch samples, lowest
to highest over the five corners. Runs: /work/runs/bias/base, base-ff114 and base-ss126 (before),
and attemptN, attemptN-ff114 and attemptN-ss126 in /work/runs/bias for each attempt.

**Attempt 1** used a VGS/R half whose device (8u/2u) sits in moderate inversion. Its VGS of
about 0.31 V fell only 0.1 to 0.2 mV/K, because its bias current from the core rises with temperature
and lifts VGS by about as much as the threshold drops. That half was therefore nearly flat over
the corners (7.4 to 8.4 uA), so the sum still followed the constant-gm half. It met the row at
all five corners, but with only 0.4 uA to spare at sc and a spread of 1.45:1.

**Attempt 2** widened the device to 32u/2u, which puts it deep in weak inversion at about
0.2 V. The VGS/R half then ran 11.75 uA at sc and 7.38 uA at fh, against 7.30 and 14.61 uA for
the constant-gm half, and the sum stays within 19.05 to 22.00 uA (1.15:1). The rest of the
spread is process. Fast silicon with bcs passives lifts both halves, so ff and fh sit 10 to 15 %
above sc and ss. At fh the off current rose from 5.46 to 6.61 uA. With en low, XM17 still leaks
about 0.5 uA at 105 C, and XM18 and XM19 mirrored it into i_osc. A current step into the loop also showed the
ringing described above, since its loop had no compensation.

**Attempt 3** kept the floor of attempt 2 and added XC1, XM20 and XM21. The DC figures are
unchanged within 4 nA. This is the committed block.

## Temperature and supply

DC sweeps of attempt 3 with the bench's consumer diodes show no bend between the corners
(operating points from a scratch script, /work/runs/bias/scratch/grid_attempt3.txt):

| process, passives | vdd | -40 C | -10 C | 27 C | 65 C | 105 C |
|---|---|---|---|---|---|---|
| tt, typ | 1.14 V | 19.64 | 19.58 | 19.62 | 19.76 | 20.02 |
| tt, typ | 1.26 V | 20.09 | 20.05 | 20.11 | 20.28 | 20.57 |
| ss, wcs | 1.14 V | 19.05 | 18.95 | 18.89 | 18.93 | 19.05 |
| ss, wcs | 1.26 V | 19.49 | 19.40 | 19.37 | 19.42 | 19.58 |
| ff, bcs | 1.14 V | 20.49 | 20.52 | 20.67 | 20.96 | 21.40 |
| ff, bcs | 1.26 V | 20.97 | 21.01 | 21.19 | 21.52 | 21.99 |

Both halves go as the inverse of rppd's sheet resistance, so the floor still follows the
passives by about 10 % each way. The corners tie passives to devices. With the passives taken
the other way, which is no corner of the project, the same sweep gave 15.98 to 16.65 uA (ff
devices, wcs passives) and 24.12 to 25.58 uA (ss devices, bcs passives). The last is over the
row at 105 C and 1.26 V.

## Other outputs

i_cml, i_cp, i_buf and vmid are exactly as before at every corner and crossing, because the
core and their mirrors were not changed. The i_cml_sigma_pct estimate moved (2.58 to 2.78 % at
tt), although its devices are the same. The added devices change which random numbers each
device draws in the mismatch samples. The start-up stays within 119 to 169 ns (161 ns at sc,
where it was 133 ns, because XC1 slows the VGS/R half). The block takes 0.212 mW at tt and
0.302 mW at fh (0.189 and 0.284 mW before), and its off current at fh is 6.07 uA (5.46 uA
before), the 0.5 uA of XM17's leakage at 105 C.

The amplitude block derives every current of its own from the floor, so they now stay nearly
flat over temperature instead of rising with it. At sc the floor is 29 % higher than before and
at fh 25 % lower. The benches of the tank and the loop (osc_op, osc_tune, injection, cp, loop)
were not rerun with this floor.

## In the tree

The flatter floor was first held back, because the integrator of the continuous amplitude loop
could not reach below a vint of about 0.34 V at ss (doc/notes/amplitude-loop.md). With the 13 %
lower floor at ss, osc_op's band 3 start-up there settled at 0.141 V a side with swing_ok never
high (run /work/runs/main/osc_op_ss, schematic, commit 9a98e28). The amplitude block now has a
tail DAC of floor units that ctrl steps, so the floor sets the size of a code and no longer the
range of a loop, and the floor of attempt 3 is back in blocks/bias.spice.

The bias bench on the restored block gives the figures of attempt 3 (schematic):

| corner | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|
| i_osc (uA) | 19.87 | 19.05 | 19.05 | 20.97 | 21.99 |
| i_osc_sigma_pct | 1.87 | 1.83 | 1.78 | 1.92 | 1.96 |
| startup_ns | 143 | 169 | 161 | 119 | 145 |

Runs: /work/runs/amp/bias_tt, bias_ss, bias_sc, bias_ff and bias_fh.
