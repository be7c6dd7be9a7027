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
| lock_tt | div16 drift over the last ten reference cycles | at most 5 ps | 2.36 | | | loop |
| lock_corners | the same at every corner | at most 5 ps | 2.36 | presets off, no run | presets off, no run | loop |
| dj | deterministic jitter across one reference cycle (rising edges) | at most 2 ps | 10.4 | no run | no run | loop |
| power | analog part only (the logic is not built) | at most 12 mW | 6.73 | no run | no run | loop |

The loop bench runs the whole IP on transistors with ctrl's outputs held by kit tie cells. It
takes its presets in short runs at the corner: band and vctl from the tank loaded by its next
stages, the refdel table, and a lock-point run of the whole IP with injection on and the pump
held. Every later run starts the reference on one of the lock-point run's free-running tank
edges, so the first pulse meets the tank on its locked phase, and starts the divider from the
same count (doc/notes/loop-divider-start.md). The tank still starts about 40 ps off, because it
runs about 2 MHz slower under pulses than free, and injection removes that over 10 to 15
cycles (doc/notes/loop-sign-run-start.md). A threshold run then holds the pump and sweeps
the reference period by +-0.15 %, which carries the locked phase through the detector's
threshold (9.2 ps at tt), and refdel is set so that the decision flips with div16 on its
locked edge (doc/notes/loop-threshold-sign.md). In the loop run the reference arrives 20 ps
late at the first pulse, every decision pumps with the fine current, and the figures are taken
over the last ten of 36 reference cycles. At tt two more runs settle for 12 cycles with the
pump held and then detune the reference by 0.03 % either way with every decision pumping. The
bench fails unless the fast reference moves the locked phase later than the slow one and
leaves vctl further toward the faster tank (3.8 ps and 6.3 mV at tt), which catches a reversed
tracking path that injection alone would hide.

At ss and ff the presets from the tank's own deck leave the whole IP's tank 3.1 MHz fast and
16.6 MHz slow between pulses, so the bench stops after the lock-point run
(doc/notes/loop-preset-corners.md). The deterministic jitter at tt comes mostly from the injection
pulse and the output buffer, whose delay follows the swing that each pulse dips (review
findings L1 and L3 in doc/design_review.rst). Both rows
stand in signoff/pending, as does every part not built yet. The duty row is met on an outbuf
bench that drives 0.6 V a side, more than the tank's real swing of 0.12 to 0.23 V, so it is
not yet a test of the buffer as it is used (block_rows in signoff/pending).

Other bench figures have no row, so `signoff run` does not run their benches. The ones below
come from `make bench` runs of each bench at each corner, made while the blocks were designed
(schematic). The injection, refdel_range and bbpd runs predate the last change of the bias
block and of div_cml, and have not been repeated since. The cp runs are those of the halved
fine step (doc/notes/cp-fine-step.md).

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
| fine pump step up / dn (mV) | 0.345 / 0.344 | 0.354 / 0.349 | 0.356 / 0.355 | cp |
| fine up / dn mismatch at vmid, 0.35 V, vdd - 0.35 V (%) | 0.2, 4.0, 0.4 | 1.3, 3.4, -5.3 | 0.4, 1.7, -4.0 | cp |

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
environment of its own, runs `make test`, prints its wall and CPU time and then
`signoff/pending`.

## Repository

| folder | contents |
|---|---|
| blocks/ | one subcircuit per block, and the level files osc.spice and reuvix.spice |
| benches/ | the benches of the blocks, which write and run plain ngspice decks, and the behavioural loop |
| model/ | measurements (measure.py), the ngspice runner (spice.py), the loop bench (bench.py), plots |
| signoff/ | reuvix.toml, the locked limits, pending |
| tests/ | unit tests of the measurements and the loop bench's helpers, cases/ |
| doc/ | design_review.rst, notes on design failures, plots |
