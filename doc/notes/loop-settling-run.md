# Settling run with a behavioural oscillator and dividers

The loop run on the whole IP costs about 30 CPU-minutes a corner. The settling run stands in for
its step response: the tracking loop stays on transistors, while the tank with its injection and
the divider chain become behavioural stand-ins fitted to their benches at the same corner. It is
`model/settling.py`, run through its own configuration:

```
signoff sim model/settling.toml settling --corner tt -j 1 --out FOLDER
```

It runs at tt, ss and ff. sc and fh have no lock point in model/loop_preset.py yet, so there the
run stops before any simulation and says so.

## The deck

One ngspice deck holds, on transistors from the netlist that signoff hands over, bias, refbuf,
refdel, bbpd and cp, wired as in blocks/reuvix.spice, with reuvix.spice's wire loads on vctl,
refd and div16. ctrl's RTL runs in Icarus through d_cosim with the same bridges, kit buffers and
input loads as the loop bench's deck, started in FTL with K = 32. injgen's input stage stays in
kit cells (its inv_2 on ref and the flip-flop that retimes inj_en on the falling edge), so ref and
inj_en see their real loads. The deck's title line says which parts are behavioural.

Inputs of ctrl whose blocks are not in the deck are tied to their level in lock by kit tie
cells. Only swing_ok is such an input (high, from the amplitude loop). bias's outputs to the
blocks left out (i_osc, i_cml, i_buf) stay open, which moves no other mirror output.

vctl is cp's own output node. It carries, besides cw_vctl, the varactor pair's capacitance at
that node, measured at each corner by an AC run of osc_core from the netlist with both tank
nodes at vdd (the coil's centre tap) and vctl at the lock point (0.81 pF at tt). The tank's swing
moves the varactor around that rest value, which the AC run does not include.

### Behavioural oscillator

The state is the tank's timing error x against the 3.2 GHz grid through the nominal reference
edges, held in ns on a 1 pF node. Between pulses it drifts at

    dx/dt = -(detune + gain (vctl - vctl0)) / 3.2 GHz

and during a pulse of width W it relaxes toward the reference edge's own place plus
shift / beta at the rate -ln(1 - beta) / W, so an error e leaves the pulse as
(1 - beta) e + shift. The pulse is centred pulse_delay after ref_in's vdd/2 crossing and is
skipped when the retimed inj_en is low. A pulse-age node, which ramps from each crossing and
clears while the reference is low, gives both the window and the reference edge's place, so the
stepped reference carries its own grid. The oscillator is timed from the reference source
(ref_src) rather than from refbuf's output. A constant refbuf delay would only move the locked
place, and div16 is placed on the whole IP's own edge in any case.

div16 and div32 are tanh edges of the tank's phase, (t - x - t_div) / 5 ns and half of it, with
div16's 20 to 80 % rise time from the whole IP. t_div is set so that div16 rises exactly
div16_ps after the reference in lock at the lock point's detune. div32 rises with every other
div16 edge. Its place is not fitted, since only the band counter reads it.

### Time step

The stand-ins free the step from the tank, and the deck runs at up to 100 ps. From each
reference edge to just past div16's edge the whole IP's step is still needed. At 20 ps
everywhere refd came out 11 ps later than at 6.25 ps at the same code, and at 100 ps it moved by
a whole coarse tap.
PWL points every 6.25 ps would cost four or five time points each, because ngspice cuts its step
after every breakpoint. A node of its own (`bpace`, a 50 ps sine into 1 pF, connected to nothing
else) holds the step near 6.6 ps over that span through its truncation error. At that step refd
came out within 1.0 ps of a run at 6.25 ps everywhere (11 ns probes at tt). The window's corners
are PWL points of the reference, so every pulse lands on the same time points.

## Fit and its sources

Nothing has a default: a missing or garbled parameter stops the run with its name.

| parameter | source |
|---|---|
| band, vctl0, refdel code, gain, detune | model/loop_preset.py (gain_mhz_per_v, detune_mhz) |
| beta, shift, W, pulse delay | injection bench at the corner: beta, displacement_zero_ps, pulse_width_ps, pulse_delay_ps |
| div16_ps, refd_ps | div16's and refd's rising edges after ref_in's, mean over the whole IP's lock-point run's last ten cycles |
| div16_rise_ps | div16's 20 to 80 % rise in the same cycles |
| advance_ps | bbpd's flip in place (detector_advance_in_place_ps of the same loop bench run) |
| varactor load | AC run of osc_core at the corner, in the settling run itself |

The injection figures and the lock-point figures are in model/settling_fit.py, which
`make settling-fit` writes (`make settling-fit-record` from runs already made), recording every
run it read in doc/runs/settling-fit.txt. The lock-point figures come from the loop bench's
lock-point runs named there (schematic). Once model/loop_preset.py holds div16_ps, refd_ps,
div16_rise_ps and advance_ps, the run takes them from there and prints which file each value
came from.

refd is placed as the loop bench places it: the fine code of the stored coarse tap moves by
(div16_ps + advance_ps - refd_ps) over refdel's fine step, which a refdel_range deck at fine 0
and 127 gives at the corner. This gave fine 105 at tt (the loop bench's code), 26 at ss and 24
at ff.

| corner | beta | shift (ps) | W (ps) | delay (ps) | div16_ps | refd_ps | rise (ps) | advance (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.169 | 0.235 | 31.7 | 231.0 | 1155.7 | 1144.1 | 29.4 | -10.14 |
| ss | 0.138 | 0.161 | 37.9 | 323.1 | 1746.2 | 1737.6 | 39.7 | -23.26 |
| ff | 0.204 | 0.312 | 26.1 | 167.4 | 852.6 | 851.5 | 21.5 | -11.89 |

## Run

The run starts in lock at the first pulse: x at its locked value for the lock point's detune,
vctl and cp's loop nodes at the stored vctl, ctrl's outputs at their preset levels. Ten cycles
on the nominal grid come first (the void rule: e spans at most 0.5 ps over them), then the
reference is 20 ps late for 44 cycles. ctrl's gate counter is preset so that the gated
decision falls 34 cycles after the step. e[n] is taken as the loop bench takes it
(measure.locked_phase over the ten cycles before the step, then measure.grid_errors_ps on the
stepped grid), from the behavioural tank's crossings. The figures are peak_error_ps,
first_error_ps, settle_ns (within 2 ps, interpolated), void, gate_cycle (counted from the step),
pump_cycles, and beside them the placement checks div16_after_ref_ps and refd_after_ref_ps over
the ten cycles before the step.

Runs tt3, ss2 and ff (`signoff sim model/settling.toml settling --corner C -j 1`, two at a time
on one machine, schematic, with the fit of model/settling_fit.py as committed). Earlier runs tt2
and ss, which took refdel's fine step from the loop bench's nine-code table, gave the same
figures to the last digit printed.

| figure (bench settling) | tt | ss | ff |
|---|---|---|---|
| void | 0 | 0 | 0 |
| first_error_ps | -16.61 | -17.25 | -15.91 |
| peak_error_ps | 16.61 | 17.25 | 15.91 |
| settle_ns | 57.0 | 73.2 | 45.2 |
| gate_cycle | 32 | 32 | 32 |
| pump_cycles | 2 | 2 | 2 |
| locked_span_ps (before the step) | 0.012 | 0.019 | 0.007 |
| div16_after_ref_ps (fit) | 1155.5 (1155.7) | 1746.0 (1746.2) | 852.3 (852.6) |
| refd_after_ref_ps | 1148.0 | 1731.4 | 843.3 |
| varactor_load_pf | 0.81 | 0.69 | 1.10 |
| gated pump on vctl | -0.23 mV | +0.25 mV | -0.25 mV |
| deck's run time, one core | 10.2 min | 12.2 min | 9.3 min |

e[n] after the step at tt: -16.61 -13.80 -11.46 -9.51 -7.90 -6.56 -5.44 -4.52 -3.75 -3.11
-2.58 -2.14 ... -0.04, then -0.29 -0.54 over the gated cycles and a drift to +0.55 ps after the
pump. After the step e falls by exactly 1 - beta a cycle at every corner (0.830, 0.862, 0.795).

The run missed its aim of 3 CPU-minutes a corner: each deck took 9 to 13 CPU-minutes, and the
refdel and varactor runs before it about half a minute, against about 30 CPU-minutes for the
transistor loop bench. The deck holds about 700 PSP devices (the blocks, ctrl's
23 kit buffers, the flip-flops of bbpd, the synchronisers and injgen's retiming), and each Newton
iteration costs about 8 ms. About 300 time points a cycle are taken, 230 of them in the paced span
from the reference edge to div16's edge. A deck at 20 ps everywhere cost about as much (about 10
minutes at tt, first tt run) and left refd 11 ps late, so the pace stays.

refd sits 2.4 ps later at tt, 8.6 ps later at ss and 2.4 ps later at ff than the whole IP's refd
at the same code (whole-IP refd_ps plus the fine move at refdel's fine step). bbpd's flip in this deck is
not the whole IP's either: at ff dec alternated near an advance of -9.5 ps, against -11.9 ps in
place in the whole IP, and at tt dec stayed high from -6.8 to -12.7 ps, past the whole IP's
-10.1 ps. div16 here is an ideal tanh edge of the fitted rise time, not a kit buffer's output, and
refbuf's ref edge sees only injgen's input inverter as its injgen load.

## Comparison with the transistor loop run

The transistor figures are from the loop bench's runs in the last CI (loop wave at each corner,
e[n] by bench.step_series, schematic).

| corner | run | first_error_ps | peak_error_ps | settle_ns | e[n+1]/e[n], cycles 0 to 3 | gated pump |
|---|---|---|---|---|---|---|
| tt | settling | -16.61 | 16.61 | 57.0 | 0.83 | down 0.23 mV |
| tt | transistors | -13.90 | 13.90 | 19.9 | 0.61 to 0.63 | down 0.24 mV |
| ss | settling | -17.25 | 17.25 | 73.2 | 0.86 | up 0.25 mV |
| ss | transistors | -17.13 | 17.13 | 42.2 | 0.78 | up 0.25 mV |
| ff | settling | -15.91 | 15.91 | 45.2 | 0.80 | down 0.25 mV |
| ff | transistors | -22.14 | 22.14 | 108.1 | 0.43 to 0.47, then a tail near -4 ps | up 0.27 mV |

The settling run follows the injection bench's beta exactly, and the transistor tank does not.
Its tank's frequency between pulses, read from the loop wave as each cycle's median tank period
from 0.8 ns after the reference edge, moves with its swing after the step:

| corner | lock point, cycles 12 to 22 | loop run, cycle 0 | loop run, largest after | swing in lock, at cycle 0, largest |
|---|---|---|---|---|
| tt | +0.16 MHz | -2.47 MHz | +0.37 MHz (cycles 11 to 14) | 179.4, 172.4, 180.2 mV |
| ss | +0.08 MHz | -1.17 MHz | +0.08 MHz | 174.4, 170.0, 174.4 mV |
| ff | +0.14 MHz | -7.19 MHz | +1.02 MHz (cycles 7 and 8) | 177.6, 166.0, 180.2 mV |

The first pulse after the step meets the tank 20 ps off its crossing and takes out more of its
energy, so the swing dips, and the tank runs slow while it recovers. A slow tank moves later,
toward the late reference, so the transistor error first falls faster than 1 - beta a cycle
(0.62 at tt, 0.78 at ss). The amplitude loop's integrator then overshoots (vint 5.8 mV below
its start at tt and 10.5 mV at ff, swing 0.8 to 2.6 mV above its lock value), and the tank runs
fast for tens of cycles. That is the transistor run's slow tail, near -1.5 ps at tt and -4 ps at
ff, where it sets the settling time of 108 ns. At ss the swing recovers without overshoot and no
tail forms. The behavioural oscillator has no amplitude state, so it shows neither the fast start
nor the tail. Its settling time is longer at tt and ss and shorter at ff.

vctl moves on transistors as well, without any pump. Over the first four cycles after the step
it fell 0.2 mV at ss and rose 0.28 mV at ff (about +0.11 MHz at 393 MHz/V), and it moved by
0.03 mV at tt. This is most likely the varactor's kick and rectification on vctl, which change with the
phase error and the swing. The settling run's vctl holds still until the gated pump.

At ff the first transistor error is larger than the step itself (-22.1 ps). The lock-point run at
ff is still settling from the tank's start at its first pulse (-2.28 MHz there, +0.14 MHz ten
cycles on), and the loop run's step falls on that first pulse, so its response carries the
start-up as well. clk_out also passes outbuf, whose delay follows the swing, while the settling
run reads the tank's phase itself.

The gated decision pumped the same way in both runs at tt and ss, by the same step. At ff it
pumped down here and up on transistors. On transistors at ff dec stayed low from cycle 3 to the
end, so the alignment had not brought refd back onto bbpd's flip by the gate, 34 cycles after a
20 ps step. The gated decision was then set by refd's distance from the flip rather than by the
detune, which moves the phase by only about 0.6 ps over the three free cycles, and it pumped up
although the tank ran fast. In the settling run at ff dec began to alternate five cycles before
the gate, and the gated decision pumped down, as the detune asks. The flip itself lies elsewhere
in this deck (above).

The gating excursion is smaller here (0.25 ps a cycle from the lock point's detune, against about
0.45 ps a cycle on transistors at tt), because the transistor tank still runs fast from the tail
(+0.28 MHz at cycle 23, against +0.16 MHz at the lock point).

## Tests

tests/test_settling.py runs the oscillator alone in ngspice from an ideal reference: with
injection off the phase moves by the detune each cycle (1 MHz fast is 1.5625 ps earlier a cycle,
5 mV of vctl at 400 MHz/V is 3.125 ps later), with injection on an error of +10 or -6 ps falls
by 0.83 a pulse at beta 0.17, the shift moves the tank later from zero error, a gated pulse
leaves the error, and div16 rises at its fitted place and follows the tank. A missing, non-numeric,
NaN or out-of-range fit value, a missing fit file, a preset without its detune and an injection
run without displacement_zero_ps must fail.
