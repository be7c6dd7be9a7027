# amplitude: the code table and the reset code

With the tail set by a DAC, ctrl needs to know three things from the transistors: which code
centres the swing in each band, how far one code moves it, and which reset code keeps the
strongest tank under the 1.5 V stress limit while calibration climbs. `make amplitude-codes`
measures them with osc_op's table mode and writes model/amplitude_code.py.

## How a code is measured

Each code gets its own transient of 30 ns at the bench's 25 ps step, with vctl at vmid and the
tank loaded by its real next stages (osc_tune's deck). The tank starts from a kick of 0.8 x 0.17 V
/ coil_q, which puts the coil current of a zero crossing near the target swing, and the swing is
the mean over the whole cycles of the last 5 ns. The table keeps the code nearest 0.170 V a side,
and the search goes on until that code's two neighbours are measured too, so SWING always holds
the code and both neighbours.

We first stepped the code up and down inside one transient, because that saves an operating point
per code. That reads the swing wrong. A step of one code overshoots by 2 to 3 mV a side, and the
overshoot dies away over some 60 ns, so a 20 ns hold after a step reads high by up to 3 mV and
the steps between codes came out from 3.9 to 9.1 mV at ss band 3, where they are really about 7
mV. The slow part is the tank's own. The gates of M3 and M4 are biased through 10 kohm behind
5.4 pF, and the varactor's node through the pump filter, so their mean levels follow the swing
with time constants of tens of ns. A start from the kick instead reads within 0.5 mV of a 300 ns
hold (ss band 3, code 27: 0.1629 V at 30 ns, 0.1634 V settled).

| run (ss, band 3) | what it shows |
|---|---|
| code 27 held 300 ns from the kick | settles at 0.1634 V, 0.1629 V read at 30 ns |
| codes 26 then 27, 150 ns each | 27 reads 0.1646 V 20 to 30 ns after the step and is back at 0.1634 V about 80 ns later |
| codes 24, 27, 24, 30 ns then 20 ns each | 27 after 24 reads 0.1675 V |

At sc, band 0 stopped with "Timestep too small" at 25 ps. The bench then runs the same deck again
at 20 ps, as the earlier preset search did.

## Stress and the reset code

The stress is read in the strongest state of each corner, band 0 with vctl at vdd - 0.3 V, as the
largest voltage across two terminals of any 1.2 V device on the tank over the last 5 ns. The
stress code is the lowest code above 1.5 V, with the code below it measured as well. Because the
climb can overshoot by two codes while the tank is still building up, the reset code sits three
codes under the lowest stress code of the five corners, so reset + 2 is still within the limit.

## Results

Schematic, vctl at vmid, the code nearest 0.170 V a side and its settled swing (V).

| band | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|
| 0 | 13 (0.167) | 20 (0.170) | 21 (0.169) | 8 (0.167) | 6 (0.175) |
| 1 | 15 (0.172) | 23 (0.173) | 23 (0.166) | 9 (0.170) | 7 (0.177) |
| 2 | 16 (0.165) | 25 (0.167) | 26 (0.170) | 10 (0.170) | 8 (0.174) |
| 3 | 18 (0.172) | 28 (0.170) | 28 (0.168) | 11 (0.172) | 9 (0.175) |
| 4 | 20 (0.173) | 31 (0.169) | 31 (0.169) | 12 (0.169) | 10 (0.172) |
| 5 | 21 (0.170) | 33 (0.167) | 33 (0.168) | 13 (0.171) | 11 (0.173) |
| 6 | 23 (0.172) | 36 (0.169) | 36 (0.170) | 14 (0.171) | 12 (0.172) |
| 7 | 24 (0.169) | 39 (0.172) | 38 (0.169) | 15 (0.173) | 13 (0.173) |
| one code (mV) | 6.9 to 12.0 | 5.0 to 10.0 | 4.6 to 8.4 | 10.0 to 15.1 | 10.5 to 16.3 |
| stress code | 24 | over 49 | 46 | 12 | 10 |

The need spreads 6 to 39 codes, so the DAC's 63 codes leave room at the weak end. Temperature
moves the codes much more than the process does. At the other temperature end a corner takes
the codes of the corner that shares its temperature, within one code (ff at 105 C reads 8 to 11
in bands 2 to 5, as fh does, and fh at -40 C reads 10 to 13, as ff does), while tt moves by at
most one code from -40 to 105 C. The temperature ends were run in bands 2 to 5 only, since
osc_tune runs there only in the band that ctrl chooses, and their other bands are estimated.

The strongest state is fh, where band 0 passes 1.5 V between codes 9 (1.493 V) and 10 (1.506
V), so the reset code is 7. ff follows at 12 and tt at 24. At ss the stress is still 1.496 V at
code 49.

## Runs

Schematic, bench osc_op in table mode, run folders under /work/runs/op: codes2 (tt, ss and ff,
bands 3 and 4), codes3 (fh), codes4 (sc), codes5 (tt), codes6 (ff), codes7 (ss), codes8 (tt at
both ends, ss at -40 C) and codes9 (sc at 105 C, ff at 105 C, fh at -40 C). codes1 is the
stepped form that read wrong, and the probe runs of the stepped codes are in
/work/runs/op/dev/p_ss. doc/runs/amplitude-codes.txt holds every run's output.
