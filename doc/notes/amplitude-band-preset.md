# amplitude: one preset for every band overdrove the top band

Short transistor runs start the amplitude loop's integrator at a preset, because the loop needs a
few hundred ns to settle. With one preset per corner, taken from band 3 at vmid, osc_tune at ff
read device_stress 1.549 V in band 0 with vctl at the top, and osc_op read tank_swing_stress
1.511 V there. That band needs the least tail current of all, and for the whole run it got band
3's current. The loop would have brought the swing back to about 0.17 V a side, but only 0.5 us
later.

## Presets by band and vctl

model/amplitude_preset.py now holds vint for every band code at three vctl columns (the two
ends of the compliance range, 35 mV outside it as osc_tune starts them, and vmid) and one value
of vpk per corner. Values between the columns are interpolated. vpk is the detector's hold node,
which the loop brings to vrep plus its small offset whatever the band, so one value serves all
of them. Presetting it too keeps the integrator from chasing the detector's own charge-up, which
would otherwise move vint by several mV per ns in the first few ns with the faster integrator
(doc/notes/amplitude-ss-start.md).

The table is written by `python3 benches/osc_op.py --preset RUN...`, one osc_op run folder per
corner. For each corner it takes the settled swing, vint and vpk of the run's start-up (band 3,
vmid, loop closed), then runs the whole tank with its loads at every band and vctl column with
vint held by a source, once at the start-up's vint and once 60 mV towards the target. The swing
of a current-limited tank goes nearly exponentially with vint here, because XMad works close to
weak inversion, so the preset is interpolated in the log of the swing. The method checks itself
in band 3 at vmid, where the held runs gave 0.1754, 0.1690 and 0.1754 V a side at the start-up's
vint against the closed-loop 0.1742, 0.1678 and 0.1744 V at tt, ss and ff.

| corner | band 0, top of vctl | band 3, vmid | band 7, bottom of vctl |
|---|---|---|---|
| tt | 0.613 | 0.532 | 0.473 |
| ss | 0.472 | 0.353 | 0.270 |
| ff | 0.769 | 0.704 | 0.662 |

Values are vint in volts. The held runs are in build/runs/amplitude/op3_*/spec/osc_op/*/preset
(schematic, 25 ps step, 14 ns each, swing read over the last 4 ns). They took 1234 s of CPU for
the three corners and are not part of the bench.

## How each bench uses them

osc_op's band runs, injection and the loop bench each start one tank with `.ic` from ic_line.
osc_tune runs every band and vctl level in one ngspice run, where an .ic line cannot change
between runs, so its deck holds vint and vpk through two switches that let go 100 ps into each
run, and alter_lines sets their sources before each one.

osc_op prints amp_vint_drift_mv, the largest change of vint over a band run. A preset away
from the settled point shows up there as a drift towards it. It is -3.8 mV at tt and -4.8 mV at
ff (build/runs/amplitude/op4_tt, op4_ff). osc_tune now reads device_stress 1.436 V at ff, and
osc_op reads tank_swing_stress 1.439 V there (build/runs/amplitude/tune4_ff, op4_ff).

At ss it is +18 mV, in bands 5 and 7. There the held runs put vint at 0.27 to 0.30 V, below the
range in which the integrator's output device stays saturated, so the closed loop cannot hold
those points and settles with less current and a smaller swing (about 0.12 V a side in band 7,
doc/notes/amplitude-loop.md). The presets of those bands are therefore a little low at ss, which
errs towards more swing and more stress in short runs.

## sc and fh

`make corner-tables` adds the sc and fh entries without touching the others, from osc_op runs at
those corners (here /work/runs/five/osc_op1_sc and osc_op1_fh, schematic). Neither corner gives
the search what it expects, so each takes what its start-up does reach:

| corner | start-up | target (V a side) | vint, vpk at the start (V) |
|---|---|---|---|
| sc | settles at 0.1487 V a side, below swing_ok's window, and swing_ok never stays high | 0.1487 | 0.3665, 0.5755 |
| fh | never settles; ngspice stops at 231 ns with 0.38 V a side (doc/notes/corner-fh.md) | 0.1744, ff's settled swing | 0.8047, 0.7981 at 76 ns, the first cycle at 0.1744 V |

At fh the search is started with `--target 0.1744`, which takes vint and vpk from the start-up's
first whole cycle at that swing. The presets there are the points at which a working loop would
hold the tank, not points the present loop holds, and osc_op's band runs drift from them by
-54.6 mV in 14 ns.

At sc one held state (band 0, vmid) stopped with "Timestep too small" at osc_op's 25 ps step in
both passes. The search now repeats a failed pass at 20 ps, which ran through. The two corners
took 18.2 and 8.1 CPU-minutes (sc with both retries).

| corner | band 0, top of vctl | band 3, vmid | band 7, bottom of vctl |
|---|---|---|---|
| sc | 0.433 | 0.368 | 0.310 |
| fh | 0.975 | 0.829 | 0.745 |
