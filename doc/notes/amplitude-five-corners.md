# amplitude: the loop at five corners, attempts

The loop in blocks/amplitude.spice is still the one of doc/notes/amplitude-loop.md. It meets its
rows at tt, ss and ff from band 3 at rest, but not at sc and fh (doc/notes/corner-sc.md,
doc/notes/corner-fh.md), and not in bands 5 to 7 at ss. The redesign below is a recorded attempt
and is not in the tree, because at tt it holds band 0 above the swing_ok window and at ss and fh it
does not settle, where the present loop meets tank_swing, swing_ok_time and amplitude_preset at
tt and ss.

## First attempt

The attempt kept the plan of the present block, tail current above the floor from an integrator
that compares a peak detector on the tank with a vdd-referenced replica. Four things changed so that the same loop can
work at sc, where band 7 needs about 175 uA of tail reference on a 14.8 uA floor, and at fh, where
band 0 needs 63 uA and reaches the 1.5 V stress limit at about 85 uA.

| part | in the tree | first attempt |
|---|---|---|
| floor | 2 x i_osc (XMfl m=4) | 1 x i_osc (m=2), so a 30 uA floor at fh stays far under band 0's need |
| XMad | m=4, gate on vint | m=6 behind the clamp switch XMss, about 200 uA at sc with vint near ground |
| detector | 2.5 uA sink, 0.6 pF | 0.6 uA sink (1 um by 8 um), 0.3 pF, pulled to ground while idle |
| replicas | one follower each, own sink | the detector's follower pair at four times its current density |
| integrator | pair with a PMOS mirror, output on the pair's drain | symmetrical transconductor, 30 uA, output from about 0.1 V to vdd - 0.2 V |
| XCi | 1.35 pF to nref | 1.35 pF to vdd through 10 kohm (XRz) |
| clamp | none | comparator on vpk against a replica at the clamp tap, opens XMss |
| idle | none | high until the floor flows: resets vint to vdd, holds vpk low, XMss open and swing_ok low |

### Detector and replicas

The replicas used the detector's own follower pair, so threshold and body effect cancel. They run
at four times the detector's current density, which gives them an extra n kT/q ln 4 of
gate-source voltage. That term follows the detector's rectification loss over temperature, and
the detector reads a 0.17 V swing within 3 mV of the same offset at sc and fh
(doc/notes/amplitude-detector-temperature.md). The taps put the target, the window edges (about
8 % of the swing each side) and the clamp (about 0.21 V a side) on one resistor string from vdd.

### Integrator and clamp

Both halves of the pair are mirrored to vint, so the output device no longer leaves saturation
at ss and sc (doc/notes/amplitude-integrator-range.md). The 10 kohm in series with XCi adds a
zero, and it keeps vint from running past the tank's start point while the tank builds up from
the kick (doc/notes/amplitude-start-overshoot.md).

Above the clamp tap the comparator raises stop, XMss opens XMad's source and the tail falls to
the floor. The integrator sees vpk far above vrep at the same time and raises vint. The clamp
cannot stop a tank that is started at full current, because the tank grows faster than the
detector and the tail mirror can follow, so vint is reset to the off rail while the bias starts
(doc/notes/amplitude-full-on-start.md).

### osc_op

The attempt's osc_op started the tank twice from enable, 0.35 us each at a 25 ps step, in place of
the band 3 start-up from rest:

| start-up | band | vctl | vint at t = 0 |
|---|---|---|---|
| weakest | 7 | 0.3 V | vdd, XMad off |
| strongest | 0 | vdd - 0.3 V | 0 V, XMad fully on |

It printed the settled swing, vint and vpk of the first (for the preset search) and vint of the
second, and over both the least and largest settled swing (swing_settled_min_v,
swing_settled_max_v), the later start-up and swing_ok times (startup_us, swing_ok_us) and the
longest time swing_ok is high while the swing is under 0.1 V a side (swing_ok_dead_ns).
vstress_v stayed the band runs' figure, and vstress_all_v took the start-ups as well. The band 3
start-up from rest went into a make target, amplitude-startups, with ten start-ups a corner
(bands 0, 3 and 7 at the ends and middle of vctl, from either rail), and a target
amplitude-presets wrote model/amplitude_preset.py from them. Neither was run.

### Results

osc_op on the attempt's block (branch amp, commit 6c17486), with the bias block's flatter floor (19.0 to 22.0 uA), schematic, at four corners (run folders /work/runs/amp/op3/tt,
ss, sc and fh). ff was not run. The band runs still start from model/amplitude_preset.py as it was
found for the earlier block, so their figures and amp_vint_drift_mv judge stale presets. Each
start-up's state is read over its last 20 ns.

| figure | tt | ss | sc | fh |
|---|---|---|---|---|
| band 7, vctl 0.3 V, from vdd: swing at 0.34 us (V a side) | 0.173 | 0.000 | 0.163 | 0.273 |
| the same, swing_ok at the end | high | low | low | low |
| band 0, vctl vdd - 0.3 V, from 0 V: swing at 0.34 us | 0.188 | 0.154 | 0.166 | 0.076 |
| the same, swing_ok at the end | low | low | low | high |
| band runs, least and largest swing (V a side) | 0.196, 0.209 | 0.152, 0.170 | band 2 stopped | 0.023, 0.145 |
| vstress_all_v (V) | 1.416 | 1.300 | none | 1.405 |
| amp_vint_drift_mv (stale presets) | -47.2 | -23.1 | none | -69.4 |
| CPU of the bench (s) | 812 | 399 | 632 | 659 |

The bench failed at every corner it ran, and none of the new rows was met. What was seen:

- tt settled band 7 at 0.173 V a side within about 0.2 us with swing_ok high, and held band 0
  at 0.188 V with swing_ok low, just over the window.
- sc settled both start-ups (0.163 and 0.166 V a side), but swing_ok stayed low. At tt, in the
  first run of this block (/work/runs/amp/op1/tt), vpk settled at 0.733 V against vrep 0.742 V,
  at the lower window edge, from the integrator's systematic offset, which moves with vint. The
  wider output mirror (XMnd, XMdd at 8 um by 4 um) is in the runs above, and the offset at sc was
  not read from them.
- At ss band 7 and at fh both start-ups still relaxed between a dead tank and a swing above the
  clamp at 0.34 us. fh band 0 had swing_ok high at 0.076 V a side, so swing_ok_dead failed there.
- The band runs judged presets of the earlier block, so their swings and drifts say little.

osc_op before the redesign took 272, 207, 322 and 263 s of CPU at tt, ss, sc and fh
(build/runs/amplitude/op4_tt, op4_ss, /work/runs/five/osc_op_sc, osc_op_fh). The two start-ups
cost about as much as the former one, and the rest of the increase comes from band runs whose
stale presets put the tank far from its settled state.

Not run: osc_op at ff, the start-up set, the preset search, the corner tables and osc_tune. The
detector's tank-side load was unchanged, so the tank's frequencies were not expected to move.

## Second attempt

The first attempt left four faults. Each was traced in small decks of the block with an ideal
floor current and driven inputs (schematic, decks in /work/runs/amp2), and two of them had a
plain cause in one circuit.

| fault | cause as measured | change |
|---|---|---|
| fh, both start-ups relax between a dead tank and the clamp | the clamp comparator tripped on its common mode, 38 mV below its tap, at 0.15 V a side (doc/notes/amplitude-clamp-common-mode.md) | clamp built like the window comparators, within 2 mV of its tap at four corners |
| sc, swing_ok stays low | the window comparators took about 150 ns to trip on a 12 mV overdrive (doc/notes/amplitude-window-speed.md) | comparators at 5 uA with 1 um loads, 25 ns |
| ss band 7, the tank never starts | the integrator's pair is in triode at ss with no swing and gives about 1.5 uA (doc/notes/amplitude-integrator-range.md) | wider loads tried, and taken back because of sc |
| tt band 0 above the window | vpk settled 6 to 15 mV over vrep (0.742 V) in the first attempt, more at the higher vint, so the integrator's static error moves with vint | not changed |

With the clamp fixed, fh still relaxes, for a second reason. From rest the tank at fh starts only
near 3 mA, about 40 ns after enable has brought vint down. While it builds up, the integrator
keeps raising the current, and the tank reaches 0.43 V a side at 4.7 mA before the detector
reports it (vpk 0.87 V with 0.41 V a side at 100 ns). The clamp then cuts the tail to the floor,
which cannot hold band 7 at fh, so the tank dies. vpk droops at about 1.2 mV/ns, and by the time
it passes the clamp tap the integrator, whose input is then only about 25 mV, has raised vint
from 0.30 V to 0.54 V only. That still gives 2.6 mA, so the tank overshoots again, every 80 to
100 ns (/work/runs/amp2/op/fh, start-up of band 7). The same happens at tt and sc whenever the
integrator is fast enough to overshoot past the clamp.

The integrator loads of 24 um by 4 um, which start band 7 at ss, made tt and sc overshoot into the
clamp in the same way, and tt band 0 stopped with "Timestep too small" at 106 ns at 0.43 V a
side. The attempt's block keeps the 8 um by 4 um loads. The runs with the wide loads are listed below
because they are the only osc_op runs at fh, ss and tt in this attempt.

### osc_op

Schematic, bias with the flatter floor. Each start-up's swing is the envelope over its last 20 ns,
and "ok while dead" is the longest time swing_ok is high while the swing is under 0.1 V a side,
read from the start-up waveforms in 2 ns steps.

| run | integrator loads | start-up | swing at 0.35 us (V a side) | swing_ok at the end | ok while dead (ns) | bench CPU (s) |
|---|---|---|---|---|---|---|
| /work/runs/amp2/op/fh | 24 um | band 7 from vdd | relaxes, 0.002 at the end | low | 12 | 578 |
| | | band 0 from 0 V | relaxes, 0.218 | high | 4 | |
| /work/runs/amp2/op/ss | 24 um | band 7 from vdd | 0.135, still falling | high | 0 | 501 |
| | | band 0 from 0 V | 0.155, still falling | low | 18 | |
| /work/runs/amp2/op/sc | 24 um | band 7 from vdd | 0.159 after one clamp cycle | high | 18 | 390 |
| | | band 0 from 0 V | relaxes, 0.339 | low | 18 | |
| /work/runs/amp2/op/tt | 24 um | band 7 from vdd | relaxes, 0.001 at the end | high | 20 | 302, stopped |
| | | band 0 from 0 V | stopped at 106 ns | none | none | |
| /work/runs/amp2/op/sc_b | 8 um, this attempt's block | band 7 from vdd | 0.165, swing_ok from about 220 ns | high | 0 | 552 |
| | | band 0 from 0 V | 0.166 after one clamp cycle | high | 6 | |
| /work/runs/amp2/tt_final (decks) | 8 um, this attempt's block | band 7 from vdd | 0.175, vpk 0.748 V against vrhi 0.751 V | toggling | 0 | |
| | | band 0 from 0 V | 0.187, vpk 0.755 V, as in the first attempt | low | 0 | |

The block of this attempt (branch amp, commit 8716497: clamp and window comparators of this attempt,
integrator loads of the first) was run in osc_op at sc only (/work/runs/amp2/op/sc_b). There the bench itself gives
swing_settled_min_v 0.1649 and swing_settled_max_v 0.1654, startup_us 0.245 and swing_ok_us
0.247, so both start-ups settle inside the window and swing_ok rises with them. swing_ok_dead_ns
is 7.1, from the one clamp cycle of band 0 (the tank reached 0.31 V a side at 130 ns). The band
runs from the old presets stopped in band 2 with "Timestep too small", as in the first attempt. At tt its two start-ups were run as
ngspice decks outside the bench (/work/runs/amp2/tt_final, the bench's own decks with the
attempt's block), and fh, ss and ff were not run on it.

### What remains

- fh: the loop overshoots into the clamp from rest and relaxes. The clamp cuts to a floor that
  cannot hold band 7, and releases while vint is still far on the full-on side. Next to try: a
  clamp that releases only when vpk is back at vrep and raises vint while it holds, or a partial
  cut instead of opening XMad's source.
- ss: the integrator's pair needs more drain headroom at 1.14 V and 105 C without making the
  loop faster at sc and tt. A lower PMOS VGS at the same slew (wider loads with less pair
  current), or raising the pair's common mode, are the two candidates.
- tt band 0: the static error of the integrator, 6 to 15 mV at vpk, is as large as half the
  window (9 mV at vpk), so it needs either a smaller error or a wider window at the detector.
- swing_ok is held by vpk for 10 to 20 ns after the tank dies in every relaxing run, because vpk
  droops at only 1.2 to 2 mV/ns. It goes away with the relaxation.
- The band runs still judge the presets of the earlier block. With them the band runs at ss
  gave 0.197 to 0.224 V a side, margin_m3_v -20 mV and amp_vint_drift_mv -99, and at fh
  0.107 to 0.248 V with vstress_v 1.516 V, both with the 24 um loads. `make amplitude-presets`
  needs settled start-ups at all five corners first.

Not run in this attempt: osc_op at ff, `make amplitude-startups`, `make amplitude-presets`,
`make corner-tables` and osc_tune. The detector's tank-side load is unchanged.
