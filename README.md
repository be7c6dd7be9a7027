# Reuvix

Reuvix is a 3.2 GHz injection-locked clock multiplier for the base die of a stacked-memory PHY
running 6.4 Gb/s per pin, built in IHP SG13G2 at 1.2 V +-5 % over -40 to 105 C. A gm-boosted
differential drain-to-source feedback Colpitts oscillator is pulled into phase by a narrow
pulse at every rising edge of a 200 MHz reference, so its jitter above a few MHz follows the
reference. A slow bang-bang loop keeps the oscillator's free-running frequency on 16 x fref
with a few picofarads on the varactor, so no large loop-filter capacitor sits beside each
channel. The analog blocks are hand-written SPICE on the kit's devices. The logic (sequencer,
band search, calibration, lock detection and registers) and the z-domain model are not built
yet, and signoff/pending lists them.

## Block diagram

```
 ref_in ─► refbuf ─┬─► injgen ═pulse═► tank: osc_core (+varactor) ║ osc_bank ║ coil ─► outbuf ─► clk_out (50 fF)
  200 MHz          │      ▲ inj_en                              │
                   │      │                                     └─► div_cml ÷2 ─► div_tspc ÷2 ─► div_static ÷4 ─┬─ div16 200 MHz
                   ├─► refdel (coarse+fine) ─► bbpd ◄──────────────────────────────────────────────────────────┘  div32 100 MHz
                   │                            │ dec, dec_prev, up/dn ─► cp ─► vctl ─► varactor                     │
                   │                            │                        └─► win_lo, win_hi, edge                  │
                   └─ clk_ctl = ref/2 (pin) ─► ctrl (not built yet): sequencer, band search, alignment, gating, lock, registers
 bias (constant-gm) ─► every analog current
```

Each block is one subcircuit in `blocks/`, and `blocks/reuvix.spice` holds the whole IP with
the logic's outputs and inputs as ports. The oscillator level is `blocks/osc.spice`.

## Results

Every figure below is from the schematic (blocks of kit devices with estimated wire loads; nothing
is drawn yet) and comes from the bench named beside it, run by `signoff run signoff/reuvix.toml`
at the corners of the locked limits (tt: 27 C, 1.2 V; ss: 105 C, 1.14 V; ff: -40 C, 1.26 V).
The limit is the specification's. Figures of the z-domain model are missing because the model is
not built yet.

| row | figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|---|
| range_low | lowest frequency of the lowest band | at most 3.12 GHz | 2.965 | 2.880 | 3.025 | osc_tune |
| range_high | highest frequency of the highest band | at least 3.28 GHz | 3.503 | 3.389 | 3.595 | osc_tune |
| band_overlap | least overlap of adjacent bands | at least 20 % | 61.5 | 54.1 | 68.0 | osc_tune |
| device_stress | largest voltage on a 1.2 V device on the tank | at most 1.5 V | 1.427 | 1.352 | 1.464 | osc_tune |
| duty | clk_out duty cycle, mean of 10 mismatch samples (sigma) | 48 to 52 % at 3 sigma | 49.97 (0.33) | 50.00 (0.44) | 49.81 (0.26) | outbuf |
| lock_tt | div16 drift over the last ten reference cycles | at most 5 ps | 8.7, then the bench failed | | | loop |
| lock_corners | the same at every corner | at most 5 ps | as lock_tt | no lock | no lock | loop |
| dj | deterministic jitter across one reference cycle | at most 2 ps | 8.7, then the bench failed | no lock | no lock | loop |
| power | analog part only (the logic is not built) | at most 12 mW | 6.73, then the bench failed | | | loop |

The loop bench starts the whole IP in lock from presets that it finds in short runs at the
corner: band and vctl from the tank loaded by its next stages, the refdel table, a lock-point
run with injection on, and a run that finds the detector's threshold in place. The reference
then arrives 20 ps late at the first pulse, every decision pumps with the fine current, and the
figures are taken over the last ten of 36 reference cycles. At ss and ff the presets are still
several MHz off, so the loop does not lock there yet (doc/notes/loop-preset-corners.md). At tt
the calibration moved refdel the wrong way, so the loop swung 46 ps past its lock point before
it turned (the plot below), and the bench then failed its own check that vctl moves back toward
lock from both sides (doc/notes/loop-threshold-sign.md). The figures at tt were printed before
that check failed, and signoff takes none of them. The
deterministic jitter at tt is set by the injection pulse, which moves the tank's edges by
3 to 7 ps (bench injection). Both rows stand in signoff/pending.

Other bench figures have no row, so `signoff run` does not run their benches. The ones below
come from `make bench` runs of each bench at each corner, made while the blocks were designed
(schematic). The injection, cp, refdel_range and bbpd runs predate the last change of the bias
block and of div_cml, and have not been repeated since.

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| beta of one injection pulse | 0.27 | 0.19 | 0.37 | injection |
| injection pulse width (ps) | 102 | 98 | 91 | injection |
| oscillator power (mW) | 2.30 | 2.58 | 1.78 | osc_tune |
| V_DS - V_dsat of M3/M4, the least of the core (mV) | 131 | 72 | 186 | osc_op |
| tank start-up from a 1 mV imbalance (ns) | 7.4 | 11.4 | 7.6 | osc_op |
| tank edge to div16 delay (ps) | 786 | 1072 | 579 | dividers |
| refdel coarse step / fine step (ps) | 69 / 0.74 | 96 / 0.93 | 50 / 0.58 | refdel_range |
| detector offset (ps) | -5 | -8 | -2 | bbpd |
| fine pump step up / dn (mV) | 0.68 / 0.69 | 0.69 / 0.70 | 0.71 / 0.72 | cp |

![Lock transient at tt](doc/lock_transient.png)

## Using it

`make` runs the closed loop on transistors at the typical corner and prints its figures.
`make test` runs the unit tests and then `signoff run` on each configuration in `signoff/`.
`make bench BENCH=osc_tune CORNER=ss` runs one bench at one corner.

The project needs ngspice 45 with the kit's OSDI models, Python 3.11 with numpy, scipy,
matplotlib and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command of this machine. `signoff run` ends with one verdict line, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending` with its reason. `.ci/run` installs the Python packages into a virtual
environment of its own, runs `make test` and prints `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| blocks/ | one subcircuit per block, and the level files osc.spice and reuvix.spice |
| benches/ | the benches of the blocks, which write and run plain ngspice decks, and the behavioural loop |
| model/ | measurements (measure.py), the ngspice runner (spice.py), the loop bench (bench.py), plots |
| signoff/ | reuvix.toml, the locked limits, pending |
| tests/ | unit tests of the measurements and the loop bench's helpers, cases/ |
| doc/ | design_review.rst, notes on design failures, plots |
