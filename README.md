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
  200 MHz          │      ▲ inj_en                 tail ▲        ├─► amplitude (peak detector, integrator) ─► swing_ok
                   │      │                             └────────┘
                   │      │                                     └─► div_cml ÷2 ─► div_tspc ÷2 ─► div_static ÷4 ─┬─ div16 200 MHz
                   ├─► refdel (coarse+fine) ─► bbpd ◄──────────────────────────────────────────────────────────┘  div32 100 MHz
                   │                            │ dec, dec_prev, up/dn ─► cp ─► vctl ─► varactor                     │
                   │                            │                        └─► win_lo, win_hi, edge                  │
                   └─ clk_ctl = ref/2 (pin) ─► ctrl (rtl/): sequencer, band search, alignment, gating, lock, registers
 bias (constant-gm) ─► every analog current, and the tank's 20 uA floor
```

Each block is one subcircuit in `blocks/`, and `blocks/reuvix.spice` holds the whole IP with
the logic's outputs and inputs as ports. The oscillator level is `blocks/osc.spice`.

## Results

Every figure below is from the schematic (blocks of kit devices with estimated wire loads; nothing
is drawn yet) and comes from the bench named beside it at the five corners of the locked limits
(tt: 27 C, 1.2 V; ss: slow, 105 C, 1.14 V; sc: slow, -40 C, 1.14 V; ff: fast, -40 C, 1.26 V; fh:
fast, 105 C, 1.26 V), in the clean-clone CI run of commit e1e2307 (`signoff run`) for the first table and the loop's, and of commit d2dd9b9 for the tables of block figures below them, whose benches were since cut within the tolerances of doc/notes/ci-bench-time-blocks.md. The limit is the
specification's. A figure in bold misses its row, and "voided" marks a figure that the bench
printed before it failed, which sign-off does not count. Figures of the z-domain model are missing because the model's own
bench is not built yet. A row that misses stands in signoff/pending with its reason.

| row | figure | limit | tt | ss | sc | ff | fh | bench |
|---|---|---|---|---|---|---|---|---|
| range_low | lowest frequency of the lowest band (GHz) | at most 3.12 | 2.975 | 2.898 | 2.915 | 3.035 | 3.027 | osc_tune |
| range_high | highest frequency of the highest band (GHz) | at least 3.28 | 3.541 | 3.480 | 3.488 | 3.584 | 3.558 | osc_tune |
| band_overlap | least overlap of adjacent bands (%) | at least 20 | 60.1 | 52.6 | 53.3 | 67.0 | 60.5 | osc_tune |
| device_stress | largest voltage on a 1.2 V device on the tank (V) | at most 1.5 | 1.373 | 1.313 | 1.289 | 1.436 | 1.471 | osc_tune |
| duty | clk_out duty cycle at the least tank swing, nominal (sigma over 10 mismatch samples), % | 48 to 52 at 3 sigma | 50.17 (0.13) | 50.01 (0.23) | **no clock** | 50.25 (0.12) | 50.22 (0.13) | outbuf |
| lock_tt, lock_corners | div16 drift over the last ten reference cycles (ps) | at most 5 | 1.36 | 1.21 | **no lock point** | 1.15 | **no lock point** | loop |
| dj | deterministic jitter, rising and falling clk_out edges (ps) | at most 2 | 0.83 | 1.39 | **no lock point** | 0.79 | **no lock point** | loop |
| power | analog part of the loop run (mW; the logic's part needs the flow) | at most 12 at tt | 7.03 | 6.47 | | 7.61 | | loop |
| logic_bench, logic_cases | failed cases, cases | 0, at least 6 | 0, 27 | | | | | logic |

The loop bench runs the specification's two-run form, because the whole IP costs about 29
CPU-seconds a reference cycle (doc/notes/loop-two-run-form.md). At each corner with a lock point
it starts the whole IP in lock from model/loop_preset.py (found by `make loop-presets`, with refd
placed on bbpd's flip in place by `make loop-place`) and runs 20 cycles with ctrl's RTL through
d_cosim, with a gated decision in cycle 16. In the same CI run the lock run gave:

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| div16 drift over the last ten cycles (ps) | at most 5 | 1.36 | 1.21 | 1.15 |
| dj, rising and falling edges (ps) | at most 2 | 0.83 | 1.39 | 0.79 |
| gating excursion (ps) | at most 2 | 0.71 | 0.31 | 0.65 |
| clk_out span before the gate (ps) | at most 0.5 | 0.08 | 0.08 | 0.12 |
| the gated decision's correction | right sign | late, tank +0.097 MHz | late, +0.112 MHz | late, +0.096 MHz |

At tt the two sign runs split the locked phase by 10.36 ps and vctl by 0.441 mV. The step
response on transistors is `make loop-step`: at tt the 20 ps step gave a first error of -16.16 ps
and reached 2 ps 51.1 ns later (doc/runs/loop-step.txt). The settling run with the behavioural
oscillator and dividers (model/settling.py) gave -16.61 ps and 57.0 ns at tt, but costs about 10
CPU-minutes a corner and is not in CI yet (signoff/pending). model/loop_preset.py holds no lock
point for sc and fh, so the loop bench stops there before its first run.

The project's own rows (signoff/reuvix.toml) judge each block around the tank at every corner.

| block | figure | row | tt | ss | sc | ff | fh | bench |
|---|---|---|---|---|---|---|---|---|
| injgen | beta of one pulse | 0.12 to 0.22 | 0.169 | 0.138 | 0.166 | 0.204 | 0.184 | injection |
| injgen | pulse width at the switch gate (ps) | 25 to 40 | 31.7 | 37.9 | 38.1 | 26.1 | 26.8 | injection |
| injgen | crossing shift under the pulse (ps) | at most 0.8 | 0.56 | 0.50 | 0.51 | 0.59 | 0.63 | injection |
| amplitude | least tank swing over the bands, a side (V) | at least 0.1 | 0.171 | 0.150 | 0.151, voided | 0.177 | 0.212, voided | osc_op |
| amplitude | largest device stress over the bands (V) | at most 1.5 | 1.376 | 1.317 | 1.292, voided | 1.439 | 1.478, voided | osc_op |
| amplitude | start-up and swing_ok from enable (us) | at most 2 | 0.25, 0.38 | 0.34, 0.45 | 0.47, **never** | 0.17, 0.29 | **runaway** | osc_op |
| amplitude | vint's drift in a band run from its preset (mV) | within 10 | -4.0 | **+17.9** | -3.9, voided | -4.8 | **-54.6** | osc_op |
| osc_core | least V_DS - V_dsat of M3/M4 and the tail (V) | at least 0 | 0.115, 0.116 | 0.053, 0.037 | 0.149, 0.020, voided | 0.178, 0.190 | 0.050, 0.212, voided | osc_op |
| cp | fine step up / dn (mV) | at least 0.1 | 0.263 / 0.265 | 0.264 / 0.265 | 0.177 / 0.176 | 0.269 / 0.272 | 0.411 / 0.410 | cp |
| cp | fine step at the local gain (MHz) | at most 0.2 | 0.116 | 0.114 | 0.093 | 0.106 | 0.094 | cp |
| cp | track step at the local gain (MHz) | at most 3.6 | 1.71 | 1.73 | 1.46 | 1.54 | 1.36 | cp |
| cp | fine up / dn mismatch at vmid, 0.35 V, vdd - 0.35 V (%) | within 10 | -0.7, 3.3, 0.2 | -0.3, 2.2, -5.2 | 0.5, 3.6, -4.3 | -1.1, 1.2, -3.9 | 0.2, 2.9, -5.8 | cp, cp_ends |
| cp | injection kick on the loop capacitor (mV) | within 1 | 0.09 | 0.11 | 0.10 | 0.04 | 0.12 | cp |
| outbuf | toggles at 0.1 V a side | 1 | 1 | 1 | **0** | 1 | 1 | outbuf |
| outbuf | delay against swing (ps per %) | at most 0.05 | 0.009 | 0.031 | **no clock** | 0.001 | **0.080** | outbuf |
| outbuf | sigma of duty (%) | at most 0.6 | 0.13 | 0.23 | **no clock** | 0.12 | 0.13 | outbuf |
| outbuf | power (mW) | at most 2.5 at tt | 2.40 | 2.01 | 0.96 | 2.81 | 3.55 | outbuf |
| refdel | span (ps), fine span over the largest coarse step | at least 330, 1 | 579, 1.31 | 791, 1.17 | 781, 1.30 | 424, 1.42 | 449, 1.36 | refdel_range |
| bbpd | early, late, one pump per decision and per pump_en | 1 each | 1 | 1 | 1 | 1 | 1 | bbpd |
| dividers | divide by 16 and 32 at the least swing, 2 % past either range end | 1 each | 1 | 1 | 1 | 1 | 1 | dividers |
| refbuf | clk_ctl (MHz) | 100 +- 0.1 | 100 | 100 | 100 | 100 | 100 | refbuf |
| bias | the tank's floor current (uA) | 15 to 25 | 20.5 | 22.0 | **14.8** | 19.7 | **29.5** | bias |
| bias | start-up from en (ns) | at most 1000 | 143 | 169 | 133 | 119 | 145 | bias |
| cp | precharge from 0.3 V to within 5 mV of vmid (ns) | at most 640 | 534 | **793** | **never** | 395 | 368 | cp_window |
| cp | trips of win_lo, win_hi, and edge low and high (V) | near vmid -+ 0.1 V and the compliance ends | 0.50, 0.70, 0.35, 0.85 | 0.47, 0.67, 0.33, 0.81 | 0.47, 0.67, 0.33, 0.81, voided | 0.52, 0.74, 0.37, 0.89 | 0.52, 0.74, 0.37, 0.89 | cp_window |

At ss the amplitude loop's integrator cannot go below about 0.34 V, so the presets of bands 5
to 7 lie outside its range and those bands settle below the swing_ok window (signoff/pending,
amplitude_ss_range). The lock point at ss lies in band 3, where the loop holds 0.168 V a side.
The pump's precharge takes 793 ns at ss, longer than the 64 logic cycles that REFINE holds pre
after a band step (signoff/pending). The injection switch's gate edges at ss are 21.7 and 24.4 ps,
and the crossing shift that they cost is measured directly and holds at every corner.

At sc and fh the tank's side and the output do not work yet (doc/notes/corner-sc.md,
doc/notes/corner-fh.md). At sc the amplitude loop settles the tank at 0.149 V a side, below the
swing_ok window, so swing_ok never stays high and osc_op fails, which voids its other sc figures.
outbuf gives no clock from that swing, the pump's precharge never comes within 5 mV of vmid,
and the constant-gm floor falls to 14.8 uA. At fh the amplitude loop runs away from rest to
0.38 V a side and ngspice stops the start-up with "Timestep too small", and the floor rises to
29.5 uA. The injection, the dividers, the pump's steps, bbpd, refdel and refbuf meet their rows
at both corners. A floor of a constant-gm half and a V_GS/R half gives 19.0 to 22.0 uA at all
five corners (doc/notes/bias-flat-floor.md), but the present amplitude loop settles band 3 at ss
at 0.141 V a side on its lower value there, so it waits for the amplitude repair. Two recorded
attempts at a redesign of the amplitude loop (replicas of the detector's own followers, a
symmetrical integrator, a clamp on the detected swing) did not yet settle at ss and fh and are not
in the tree
(doc/notes/amplitude-five-corners.md).

osc_tune also runs the band that ctrl's rule chooses at the other temperature end of each
corner's process. vctl moves 50 to 95 mV over the span, and the least margin to a compliance end
is 136 mV, at ss (doc/notes/osc-tune-temperature-ends.md). The sc and fh entries of the amplitude presets and of the swing and range
tables come from runs at those corners (`make corner-tables`, doc/runs/corner-tables.txt).

ctrl's cocotb testbench runs 27 cases around the loop plant of model/loop.py with the tt, ss and
ff parameters, and the Icarus reset test checks every output for X and Z after reset. All pass.
After FTL's first turns, ctrl probes refdel one code either side of its running average at each
gate and pumps only when both probes agree, so the dither of D stays inside one fine code
(doc/notes/ctrl-gated-drift.md). The planted fault (tests/faults/fault_logic_track_in_ftl.patch,
every decision pumping in FTL) is caught by two of the bench's cases.

Other bench figures from the same runs:

| figure | tt | ss | sc | ff | fh | bench |
|---|---|---|---|---|---|---|
| injection-locking bandwidth from beta (MHz) | 5.91 | 4.73 | 5.76 | 7.28 | 6.49 | injection |
| swing dip under the pulse (%) | 0.17 | 0.28 | 0.17 | 0.13 | 0.29 | injection |
| recovery after the pulse, peak to peak (ps) | 0.13 | 0.12 | 0.15 | 0.14 | 0.17 | injection |
| switch gate edges, falling and rising (ps) | 16.3, 18.5 | 21.7, 24.4 | 19.2, 20.4 | 14.2, 13.8 | 16.6, 16.6 | injection |
| bbpd's flip point, div16 after refd (ps) | 5.0 | 8.0 | 12.6 | 2.0 | 0.0 | bbpd |
| bbpd's flip on the lock-point run's own edges, div16 after refd (ps) | 10.1 | 23.3 | | 11.9 | | loop |
| tank supply with the amplitude loop settled (mA) | 1.78 | 2.16 | 1.53 | 1.67 | | osc_op |
| outbuf delay (ps) | 163 | 232 | | 112 | 92 | outbuf |
| varactor gain at the lock point (MHz/V) | 437 | 432 | 527 | 388 | 228 | cp |

![Lock transient at tt](doc/lock_transient.png)

model/plots.py drew the plot from `make loop-step` at tt on this tree (schematic, doc/runs/loop-step.txt).

## Using it

`make` runs the closed loop on transistors at the typical corner and prints its figures.
`make test` runs the unit tests and then `signoff run` on each configuration in `signoff/`.
`make bench BENCH=osc_tune CORNER=ss` runs one bench at one corner. `make logic` runs ctrl's
cocotb testbench and reset test. `make dj-fine` repeats the loop at tt with a 1.56 ps step,
outside CI, and writes its output to doc/runs/loop-dj-fine-tt.txt.
`make loop-presets` searches the loop bench's lock point on the whole IP at tt, ss and ff,
outside CI (about 40 CPU-minutes a corner), writes model/loop_preset.py and records every run of
the search in doc/runs/loop-presets.txt. A change to a block of the tank, the injection or the
amplitude loop moves the lock point, which the loop bench's rows loop_preset_detune and
loop_lock_point_span then show, and the search has to be repeated.
`make corner-tables` runs osc_op's start-up and the amplitude preset search at sc and fh, then
osc_op and osc_tune there, outside CI. It merges the two corners into model/amplitude_preset.py
and records the runs in doc/runs/corner-tables.txt, from which the sc and fh entries of the
swing and range tables in benches/outbuf.py and benches/dividers.py are taken.

The project needs ngspice 45 with the kit's OSDI models and XSPICE's d_cosim, Icarus Verilog
(iverilog and vvp), Python 3.11 with numpy, scipy, matplotlib, cocotb and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command of this machine. `signoff run` ends with one verdict line, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending` with its reason. `.ci/run` installs make and Icarus if they are missing and the Python
packages into a virtual environment of its own, runs `make test`, prints its wall and CPU time and then
`signoff/pending`. A clean-clone run of commit d2dd9b9 on 8 cores took 3180 s of wall time and
22939 s of CPU, 382 CPU-minutes against the 200 that CI must stay under, so CI is over its budget
(signoff/pending, ci_cpu_time). The loop bench takes about 155 CPU-minutes at tt, ss and ff, and
the short benches about 45 a corner, 225 over five (doc/notes/ci-five-corners.md). On 2 cores
this would take over three hours, past CI's 120-minute stop.

## Repository

| folder | contents |
|---|---|
| blocks/ | one subcircuit per block, and the level files osc.spice and reuvix.spice |
| rtl/ | ctrl in SystemVerilog, one module a file, and its port, register and sequence tables (rtl/README.md) |
| tb/ | ctrl's cocotb testbench, the reset test, and the d_cosim wrapper used by the loop bench (tb/cosim/) |
| benches/ | the benches of the blocks, which write and run plain ngspice decks |
| model/ | measurements (measure.py), the ngspice runner (spice.py), the loop bench (bench.py), the loop plant (loop.py), the amplitude presets, plots |
| signoff/ | reuvix.toml, the locked limits, pending |
| tests/ | unit tests of the measurements and the benches' helpers, cases/, and the planted faults (faults/) |
| doc/ | design_review.rst, notes on design failures, plots |
