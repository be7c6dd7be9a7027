# Fast and hot (fh): the amplitude loop runs away

At fh (ff devices, 1.26 V, 105 C, bcs passives, coil_q 12) the tank has the most gain and Q and
the bias block gives its highest currents. Every short bench was run there on the schematic with
`signoff sim --corner fh` (run folders named below). This note holds the rows that missed
and what was seen then, on the continuous amplitude loop. That loop has since been replaced by a
tail DAC that ctrl steps (doc/notes/amplitude-tail-dac.md), and osc_op meets its rows at fh.

## Amplitude loop

osc_op's start-up (band 3, vctl at vmid, integrator from rest) never settles. The tank starts
about 45 ns after enable and its swing keeps growing, 0.17 V a side at 76 ns, 0.30 V at 138 ns
and 0.38 V at 231 ns, where ngspice stops with "Timestep too small" at outp. By then the tank
draws 3.4 mA, vint is still falling (0.55 V) and vpk has risen to 0.92 V, so the integrator
keeps adding tail current while the detector reads a swing well above its target. swing_ok is
high from 30 ns, while the tank is still dead, until 138 ns, when the swing leaves the window at
the top. The start-up rows (tank_startup, swing_ok_time) get no figure, and the bench fails.

The band runs start from presets aimed at 0.1744 V, the swing at which the loop settles at ff
(model/amplitude_preset.py, doc/notes/amplitude-band-preset.md). In 14 ns vint moves by
-54.6 mV and the swing ends at 0.212 to 0.224 V a side, so amplitude_preset misses. Within those
14 ns the stress stays at 1.478 V and every saturation margin is positive (M3 0.050 V), but the
start-up shows that the loop does not stop there.

The fix is the one the architecture gives the amplitude block: a detector and replica of one
structure so that their offsets track temperature, one stable state, and a clamp on the detected
swing that stops the integrator. It has not been tried.

Runs: /work/runs/five/osc_op1_fh (start-up before the fh presets existed),
/work/runs/five/osc_op_fh (the whole bench with them).

## Bias floor

The constant-gm bias gives the tank a floor of 29.5 uA against the 15 to 25 uA of bias_floor
(1.44 of the 20.5 uA at tt). The row cannot hold the 2:1 spread between sc and fh with this
bias (doc/notes/corner-sc.md). Run: /work/runs/five/bias_fh.

## Output buffer

With the pairs' tail current up by the same factor, outbuf's edge delay moves by 0.080 ps per %
of swing around 0.212 V a side, against 0.05 for outbuf_delay_slope (0.031 at ss, 0.001 at ff).
The buffer draws 3.55 mW there, which outbuf_power judges only at tt. Duty cycle and toggling
hold. Run: /work/runs/five/outbuf_fh.
