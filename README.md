# Reuvix

Reuvix is a 3.2 GHz injection-locked clock multiplier for the base die of a stacked-memory PHY
running 6.4 Gb/s per pin, built in IHP SG13G2 at 1.2 V +-5 % over -40 to 105 C. A gm-boosted
differential drain-to-source feedback Colpitts oscillator is pulled into phase by a narrow
pulse at every rising edge of a 200 MHz reference, so its jitter above a few MHz follows the
reference. A slow bang-bang loop keeps the oscillator's free-running frequency on 16 x fref
with a few picofarads on the varactor, so no large loop-filter capacitor sits beside each
channel. The analog blocks are hand-written SPICE on the kit's devices. The logic (sequencer,
band search, alignment, gating, lock detection and registers) is SystemVerilog in `rtl/`,
checked by a cocotb testbench around the loop plant of `model/loop.py`, and it runs inside the
transistor loop bench through ngspice's d_cosim with Icarus. The z-domain model's own rows, the
drawn core and bank, and the logic's flow are not built yet, and signoff/pending lists them.

## Block diagram

```
 ref_in ─► refbuf ─┬─► injgen ═pulse═► tank: osc_core (+varactor) ║ osc_bank ║ coil ─► outbuf ─► clk_out (50 fF)
  200 MHz          │      ▲ inj_en                 tail ▲        ├─► amplitude (peak detector, comparators, tail DAC) ◄─► ctrl
                   │      │                             └────────┘
                   │      │                                     └─► div_cml ÷2 ─► div_tspc ÷2 ─► div_static ÷4 ─┬─ div16 200 MHz
                   ├─► refdel (coarse+fine) ─► bbpd ◄──────────────────────────────────────────────────────────┘  div32 100 MHz
                   │                            │ dec, dec_prev, up/dn ─► cp ─► vctl ─► varactor                     │
                   │                            │                        └─► win_lo, win_hi, edge                  │
                   └─ clk_ctl = ref/2 (pin) ─► ctrl (rtl/): sequencer, band search, alignment, gating, lock, registers
 bias (constant-gm) ─► every analog current, the tank's flat 20 uA floor, and CML currents of vdd/4 across an rppd
```

Each block is one subcircuit in `blocks/`, and `blocks/reuvix.spice` holds the whole IP with
the logic's outputs and inputs as ports. The oscillator level is `blocks/osc.spice`.

## Results

Every figure below is from the schematic (blocks of kit devices with estimated wire loads; nothing
is drawn yet) and comes from the bench named beside it at the five corners of the locked limits
(tt: 27 C, 1.2 V; ss: slow, 105 C, 1.14 V; sc: slow, -40 C, 1.14 V; ff: fast, -40 C, 1.26 V; fh:
fast, 105 C, 1.26 V), in the clean-clone CI run of commit 97ff2cf (`signoff run`). The limit is the
specification's. A figure in bold misses its row, and "voided" marks a figure that the bench
printed before it failed, which sign-off does not count. Figures of the z-domain model are missing because the model's own
bench is not built yet. A row that misses stands in signoff/pending with its reason.

| row | figure | limit | tt | ss | sc | ff | fh | bench |
|---|---|---|---|---|---|---|---|---|
| range_low | lowest frequency of the lowest band (GHz) | at most 3.12 | 2.974 | 2.902 | 2.918 | 3.031 | 3.027 | osc_tune |
| range_high | highest frequency of the highest band (GHz) | at least 3.28 | 3.545 | 3.487 | 3.495 | 3.584 | 3.564 | osc_tune |
| band_overlap | least overlap of adjacent bands (%) | at least 20 | 61.5 | 53.7 | 54.4 | 67.6 | 61.3 | osc_tune |
| device_stress | largest voltage on a 1.2 V device on the tank (V) | at most 1.5 | 1.393 | 1.329 | 1.327 | 1.454 | 1.451 | osc_tune |
| duty | clk_out duty cycle at the least tank swing, mean +- 3 sigma over 10 mismatch samples (sigma), % | 48 to 52 at 3 sigma | 49.98 to 50.56 (0.10) | 49.51 to 50.83 (0.22) | 48.79 to 50.89 (0.35) | 49.91 to 50.34 (0.07) | 49.88 to 50.32 (0.07) | outbuf |
| lock_tt, lock_corners | div16 drift over the last ten reference cycles (ps) | at most 5 | 1.09 | 0.36 | **no lock point** | 0.89 | **no lock point** | loop |
| dj | deterministic jitter, rising and falling clk_out edges (ps) | at most 2 | 0.74 | 1.19 | **no lock point** | 0.53 | **no lock point** | loop |
| power | analog part of the loop run (mW; the logic's part needs the flow) | at most 12 at tt | 7.01 | 6.22 |  | 7.90 |  | loop |
| logic_bench, logic_cases | failed cases, cases | 0, at least 6 | 0, 41 |  |  |  |  | logic |

The loop bench runs the specification's two-run form, because the whole IP costs about 29
CPU-seconds a reference cycle (doc/notes/loop-two-run-form.md). At each corner with a lock point
it starts the whole IP in lock from model/loop_preset.py (found by `make loop-presets`, with refd
placed on bbpd's flip in place by `make loop-place`) and runs 20 cycles with ctrl's RTL through
d_cosim, with a gated decision in cycle 16. Each lock point stores the amplitude code that ctrl holds
there, and ctrl takes no amplitude step in the run. The repairs of outbuf, the CML currents and the pump
moved the free tank at the stored points by -0.51, +2.40 and -3.89 MHz at tt, ss and ff, and
`make loop-presets` and `make loop-place` found the three again unattended. The search sets vctl
on the free tank before the first pulse and plans each start from the run before, so it took one
to three full runs a corner (doc/runs/loop-presets.txt, doc/notes/loop-lock-point-unattended.md).
In the same CI run the lock run gave:

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| div16 drift over the last ten cycles (ps) | at most 5 | 1.09 | 0.36 | 0.89 |
| dj, rising and falling edges (ps) | at most 2 | 0.74 | 1.19 | 0.53 |
| gating excursion (ps) | at most 2 | 0.20 | 0.21 | 0.28 |
| clk_out span over the lock window (ps) | at most 0.5 | 0.15 | 0.18 | 0.17 |
| the gated decision's correction | right sign | late, tank +0.051 MHz | late, +0.055 MHz | late, +0.005 MHz |
| amplitude code held, swing a side (V) | no step, inside the window | 20, 0.1770 | 28, 0.1774 | 12, 0.1676 |

At tt the two sign runs split the locked phase by 10.52 ps and vctl by 0.435 mV. The step
response on transistors is `make loop-step`: at tt, before the tail DAC, the 20 ps step gave a first error of -16.16 ps
and reached 2 ps 51.1 ns later (doc/runs/loop-step.txt). The settling run with the behavioural
oscillator and dividers (model/settling.py) gave -16.61 ps and 57.0 ns at tt on that tree, but costs about 10
CPU-minutes a corner and is not in CI yet (signoff/pending). model/loop_preset.py holds no lock
point for sc and fh, so the loop bench stops there before its first run.

The project's own rows (signoff/reuvix.toml) judge each block around the tank at every corner.

| block | figure | row | tt | ss | sc | ff | fh | bench |
|---|---|---|---|---|---|---|---|---|
| injgen | beta of one pulse | 0.12 to 0.22 | 0.169 | 0.138 | 0.166 | 0.204 | 0.185 | injection |
| injgen | pulse width at the switch gate (ps) | 25 to 40 | 31.7 | 37.9 | 38.1 | 26.1 | 26.8 | injection |
| injgen | crossing shift under the pulse (ps) | at most 0.8 | 0.55 | 0.51 | 0.52 | 0.57 | 0.60 | injection |
| amplitude | DAC unit and base (uA) | unit 3.4 to 4.6 | 3.95, 39.6 | 3.76, 37.7 | 3.72, 37.2 | 4.21, 42.1 | 4.44, 44.9 | amplitude |
| amplitude | swing_mid trip, and the window from swing_lo to swing_hi, a side (V) | 0.160 to 0.180, window 0.024 to 0.044 | 0.1713, 0.0360 | 0.1691, 0.0377 | 0.1736, 0.0342 | 0.1736, 0.0342 | 0.1736, 0.0400 | amplitude |
| amplitude | swing at the table's code in bands 0, 3 and 7, least and largest, a side (V) | 0.153 to 0.187 | 0.1670, 0.1717 | 0.1691, 0.1729 | 0.1667, 0.1730 | 0.1650, 0.1705 | 0.1746, 0.1773 | osc_op |
| amplitude | largest swing step of one code (mV) | at most 17 | 11.9 | 9.0 | 8.6 | 13.9 | 15.8 | osc_op |
| amplitude | calibration's climb in band 7 from the reset code, bound (us) | at most 2.6 | 0.91 | 2.31 | 2.31 | 0.01 | 0.01 | osc_op |
| amplitude | device stress at the reset code plus two in band 0, and two codes above the table's (V) | at most 1.5 | 1.346, 1.381 | 1.224, 1.320 | 1.223, 1.307 | 1.461, 1.447 | 1.495, 1.465 | osc_op |
| osc_core | least V_DS - V_dsat of M3/M4 and the tail (V) | at least 0 | 0.093, 0.118 | 0.018, 0.037 | 0.102, 0.027 | 0.157, 0.192 | 0.068, 0.216 | osc_op |
| cp | fine step up / dn (mV) | at least 0.1 | 0.261 / 0.263 | 0.262 / 0.263 | 0.176 / 0.175 | 0.268 / 0.271 | 0.408 / 0.407 | cp |
| cp | fine step at the local gain (MHz) | at most 0.2 | 0.116 | 0.112 | 0.084 | 0.106 | 0.089 | cp |
| cp | track step at the local gain (MHz) | at most 3.6 | 1.72 | 1.70 | 1.33 | 1.54 | 1.29 | cp |
| cp | fine up / dn mismatch at vmid, 0.35 V, vdd - 0.35 V (%) | within 10 | -0.7, 3.3, 0.2 | -0.3, 2.2, -5.2 | 0.5, 3.6, -4.2 | -1.1, 1.3, -4.0 | 0.3, 3.0, -5.8 | cp, cp_ends |
| cp | injection kick on the loop capacitor (mV) | within 1 | 0.03 | 0.04 | 0.05 | -0.03 | -0.10 | cp |
| outbuf | toggles at 0.1 V a side | 1 | 1 | 1 | 1 | 1 | 1 | outbuf |
| outbuf | delay against swing (ps per %) | at most 0.05 | 0.016 | 0.019 | 0.005 | 0.017 | 0.042 | outbuf |
| outbuf | sigma of duty (%) | at most 0.6 | 0.10 | 0.22 | 0.35 | 0.07 | 0.07 | outbuf |
| outbuf | power (mW) | at most 2.5 at tt | 2.34 | 1.79 | 1.81 | 2.96 | 2.91 | outbuf |
| outbuf | swing into the first inverter (mV pp) | at least 800 | 996 | 871 | 944 | 1081 | 1025 | outbuf |
| refdel | span (ps), fine span over the largest coarse step | at least 330, 1 | 579, 1.31 | 791, 1.17 | 782, 1.30 | 425, 1.41 | 450, 1.36 | refdel_range |
| bbpd | early, late, one pump per decision and per pump_en | 1 each | 1 | 1 | 1 | 1 | 1 | bbpd |
| dividers | divide by 16 and 32 at the least swing, 2 % past either range end | 1 each | 1 | 1 | 1 | 1 | 1 | dividers |
| dividers | least latch swing of div_cml (mV, half the differential peak-to-peak) | 300 to 520 | 425 | 356 | 356 | 462 | 459 | dividers |
| refbuf | clk_ctl (MHz) | 100 +- 0.1 | 100 | 100 | 100 | 100 | 100 | refbuf |
| bias | the tank's floor current (uA) | 15 to 25 | 19.9 | 19.1 | 19.1 | 21.0 | 22.0 | bias |
| bias | start-up from en (ns) | at most 1000 | 205 | 173 | 181 | 225 | 197 | bias |
| bias | i_cml and i_buf times an rppd of the CML loads' type (mV) | 105 to 130 | 116.7 | 110.6 | 112.1 | 122.2 | 121.4 | bias |
| cp | precharge from 0.3 V and from vdd - 0.3 V to within 5 mV of vmid (ns) | at most 640 | 194, 193 | 262, 240 | 260, 309 | 156, 156 | 151, 163 | cp_window |

The tank's amplitude is set by calibration, not by a loop. The block amplitude sources the tail
current from a six-bit DAC of 4 uA units on a 40 uA base, all mirrors of the bias block's flat
floor, and three comparators against one reference string tell ctrl whether the swing lies below
0.153 V a side, above the 0.170 V target or above 0.187 V (doc/notes/amplitude-tail-dac.md).
ctrl steps the code once a dwell (10 clk_ctl cycles) and ends on the lowest code with swing_mid
high. The codes that centre each band at each corner come from `make amplitude-codes`
(model/amplitude_code.py, doc/runs/amplitude-codes.txt), and ctrl's per-band weights are written
from them. The reset code 7 is set by fh, where band 0 with vctl high reaches 1.5 V of device
stress at code 10, and ctrl scales it to the band it starts in. The block bench amplitude reads
the DAC and the comparators' trips at five corners, and osc_op reads the tank at the table's
codes:

| figure | tt | ss | sc | ff | fh |
|---|---|---|---|---|---|
| codes of bands 0 to 7 | 13 to 24 | 20 to 39 | 21 to 38 | 8 to 15 | 6 to 13 |
| code reaching 1.5 V in band 0 with vctl high | 24 | over 49 | 46 | 12 | 10 |
| DAC unit (uA) | 3.95 | 3.76 | 3.72 | 4.21 | 4.44 |
| swing_lo, swing_mid and swing_hi trips, a side (V) | 0.1525, 0.1713, 0.1886 | 0.1488, 0.1691, 0.1865 | 0.1544, 0.1736, 0.1886 | 0.1544, 0.1736, 0.1885 | 0.1506, 0.1736, 0.1907 |

The climb figure is a bound (one dwell a code from the scaled reset code to the table's code,
plus that code's start-up from rest). The whole climbs of `make amplitude-startups` reach the
window 1.70 us after enable at ss and sc in band 7 with vctl at 0.3 V, but they step the code by
the deck's own control script that follows ctrl's rule, not by ctrl's RTL (signoff/pending,
amplitude_climb_cosim). The saturation margin of M3 at ss is 13 mV, under the 50 mV that the
architecture asks for, although its row (at least 0) holds.

Every block after the tank works at the five corners. At sc the constant-gm current is 0.73 of
typical and 1.44 at fh, so the CML stages (div_cml's latches, outbuf's pairs) take i_cml and i_buf,
which the bias block sets as vdd/4 across an rppd of the loads' own type. Their I x R then spreads
1.10:1 over the corners instead of 1.68:1 (doc/notes/bias-cml-ixr.md). outbuf no longer rests on
the gain of an inverter at its trip point, which at sc is about 0.5 even with 0.43 V pp at its
gate. Its second pair drives three push-pull stages whose current follows i_buf, and the first
inverter then sees about 0.94 V pp at sc and switches as a large-signal stage
(doc/notes/outbuf-slow-cold.md). The pump's precharge has a third follower that runs only while
pre is high, so vctl reaches vmid well inside the 64 logic cycles that REFINE holds pre after a
band step (doc/notes/cp-precharge-corners.md).

osc_tune runs the band that ctrl's rule chooses at both temperature ends of each corner's
process, tt included, with the amplitude DAC at the code calibrated at each temperature. The least
margin to a compliance end is 128 mV, at ss (doc/notes/osc-tune-temperature-ends.md). The swing
and range tables of benches/outbuf.py and benches/dividers.py are the least swing and the range
that osc_tune measures at each corner (`make corner-tables`, doc/runs/corner-tables.txt).

ctrl's cocotb testbench runs 40 cases around the loop plant of model/loop.py with the tt, ss and
ff loop figures and the swing tables of all five corners, and the Icarus reset test checks every
output for X and Z after reset. All pass. The cases include calibration from reset at sc band 7
and fh band 0, every band step of a search held between 0.1 V a side and the stress swing, a
slow swing drift in LOCKED that re-trims without loss of lock, and a dead tank that ends in
CAL_FAIL in BIAS and raises loss of lock in LOCKED. A REFINE step with the slowest precharge
that cp_window measured (309 ns) still chooses the band that meets the target. A 20 MHz offset in
LOCKED raises loss of lock within 244 to 308 reference cycles over the counter phases, seeds,
corners and gating periods tried, because LOCKED also counts decision windows that fail lock's
balance test. The count rule alone took up to 1332 (doc/notes/ctrl-lol-count-phase.md). After FTL's first turns, ctrl probes refdel
one code either side of its running average at each gate and pumps only when both probes agree,
so the dither of D stays inside one fine code (doc/notes/ctrl-gated-drift.md). Two planted
faults are caught: every decision pumping in FTL (tests/faults/fault_logic_track_in_ftl.patch) by
the case offset_sweep_settled, and LOCKED without the balance rule
(tests/faults/fault_logic_lol_balance.patch) by lol_offset_waits_ff.

Other bench figures from the same runs:

| figure | tt | ss | sc | ff | fh | bench |
|---|---|---|---|---|---|---|
| injection-locking bandwidth from beta (MHz) | 5.90 | 4.73 | 5.77 | 7.24 | 6.49 | injection |
| swing dip under the pulse (%) | 0.25 | 0.34 | 0.30 | 0.15 | 0.25 | injection |
| recovery after the pulse, peak to peak (ps) | 0.13 | 0.11 | 0.15 | 0.13 | 0.15 | injection |
| switch gate edges, falling and rising (ps) | 16.3, 18.5 | 21.7, 24.4 | 19.2, 20.4 | 14.2, 13.8 | 16.6, 16.6 | injection |
| bbpd's flip on the lock-point run's own edges, div16 after refd (ps) | 10.0 | 14.7 | | 6.2 | | loop |
| outbuf delay (ps) | 163 | 239 | 234 | 103 | 111 | outbuf |
| varactor gain at the lock point (MHz/V) | 440 | 425 | 480 | 389 | 218 | cp |

![Lock transient at tt](doc/lock_transient.png)

model/plots.py drew the plot from `make loop-step` at tt on this tree (schematic, doc/runs/loop-step.txt).

## Using it

`make` runs the closed loop on transistors at the typical corner and prints its figures.
`make test` runs the unit tests and then `signoff run` on each configuration in `signoff/`.
`make bench BENCH=osc_tune CORNER=ss` runs one bench at one corner. `make logic` runs ctrl's
cocotb testbench and reset test. `make dj-fine` repeats the loop at tt with a 1.56 ps step,
outside CI, and writes its output to doc/runs/loop-dj-fine-tt.txt.
`make loop-presets` searches the loop bench's lock point on the whole IP at tt, ss and ff,
outside CI (13 to 22 CPU-minutes a corner from a stored point), writes model/loop_preset.py and records every run of
the search in doc/runs/loop-presets.txt. A change to a block of the tank, the injection or the
amplitude block moves the lock point, which the loop bench's rows loop_preset_detune and
loop_lock_point_span then show, and the search has to be repeated.
`make corner-tables` runs osc_tune at the five corners, outside CI, and records the runs in
doc/runs/corner-tables.txt, from which the swing and range tables in benches/outbuf.py and
benches/dividers.py are taken. `make amplitude-codes` searches the code that centres each band at
each corner and temperature end and the code that reaches the stress limit (about 150
CPU-minutes), writes model/amplitude_code.py and ctrl's band weights, and records its runs in
doc/runs/amplitude-codes.txt. `make amplitude-startups` runs calibration's whole climb from rest
in the weakest and the strongest state of each corner (doc/runs/amplitude-startups.txt).

The project needs ngspice 45 with the kit's OSDI models and XSPICE's d_cosim, Icarus Verilog
(iverilog and vvp), Python 3.11 with numpy, scipy, matplotlib, cocotb and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command of this machine. `signoff run` ends with one verdict line, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending` with its reason. `.ci/run` installs make and Icarus if they are missing and the Python
packages into a virtual environment of its own, runs `make test`, prints its wall and CPU time and then
`signoff/pending`. Sign-off runs as many benches at once as the machine has cores. A clean-clone
run of commit 97ff2cf on 8 cores took 1458 s of wall time and 10720 s of CPU (10661 user, 59
system), 179 CPU-minutes against the 200 that CI must stay under. The margin is thin. Two earlier
clean-clone runs of this work, with the same benches but for one cocotb case of 7 s, took 10219 s
(489f322) and 12040 s (5ee8b12), the second 0.7 CPU-minutes over. Eight runs at once cost this
machine about 1.3 times the CPU of one run alone, and how the runs overlap moves the total from
one run to the next (doc/notes/ci-five-corners.md). The cut that is planned next is the loop
bench's 22-cycle rerun of each lock point, about 8 CPU-minutes a corner, which the void rule on
the loop run's own first cycles can replace. On 2 cores 180 CPU-minutes would take about 90
minutes, inside CI's 120-minute stop.

## Repository

| folder | contents |
|---|---|
| blocks/ | one subcircuit per block, and the level files osc.spice and reuvix.spice |
| rtl/ | ctrl in SystemVerilog, one module a file, and its port, register and sequence tables (rtl/README.md) |
| tb/ | ctrl's cocotb testbench, the reset test, and the d_cosim wrapper used by the loop bench (tb/cosim/) |
| benches/ | the benches of the blocks, which write and run plain ngspice decks |
| model/ | measurements (measure.py), the ngspice runner (spice.py), the loop bench (bench.py), the loop plant (loop.py), the amplitude code table and ctrl's band weights (amplitude_code.py, amplitude_weights.py), plots |
| signoff/ | reuvix.toml, the locked limits, pending |
| tests/ | unit tests of the measurements and the benches' helpers, cases/, and the planted faults (faults/) |
| doc/ | design_review.rst, notes on design failures, plots |
